* ==============================================================================
* nodeset_on.spice    Starting values for the enabled operating point
* ==============================================================================

* A cold operating point can land with the shifters off and VOUT negative.
* These starting values steer it to the enabled state that the sources set.
.nodeset v(vout)=1.2 v(xdut.fb)=0.6 v(xdut.xcore.vref_ss)=0.6
+ v(xdut.xcore.bias_on)={vdd} v(xdut.xcore.amp_on)={vdd} v(xdut.xcore.pass_on)={vdd} v(xdut.xcore.ss_on)={vdd}
+ v(xdut.xcore.bias_off)=0 v(xdut.xcore.amp_off)=0 v(xdut.xcore.pass_off)=0 v(xdut.xcore.ss_off)=0

* Nodes that float with a block off kept Newton from converging in some
* mismatch samples and crossings, and ngspice's transient fallback then
* returned a point with every supply at 0 V. 100 GOhm from every node to
* ground lets the operating point converge directly. The highest node
* impedance of the enabled circuit is about 1 GOhm, and the figures moved by
* less than 0.01% against 10 TOhm, which still failed at one crossing.
.option rshunt=1e11
