Licora crossings
================

.. This file is written by make crossings (benches/crossings.py). Do not edit it.

Each block's shortest testbench runs once at the crossings of process,
temperature, supply, passives and VLOGIC that the specification's ranges
allow beyond the three locked corners. The figures below come from the
schematic netlists, in the run of ``make crossings`` on commit 651e609.

1 Crossings
-----------

The crossings are listed in the following table. Res and cap give the rppd
and cap_cmim corner sections.

===  =============  =======  =====  =====  ========  ======  ===============================
Key  Corner         Process  VIN    Temp   Res, cap  VLOGIC  Crosses
===  =============  =======  =====  =====  ========  ======  ===============================
C1   ss_hot_low     ss       1.6 V  85 C   wcs       1.08 V  slow process, hot, low supply
C2   ff_cold_high   ff       3.3 V  -20 C  bcs       1.32 V  fast process, cold, high supply
C3   ff_hot_low     ff       1.6 V  85 C   bcs       1.32 V  fast process, hot, low supply
C4   ss_cold_high   ss       3.3 V  -20 C  wcs       1.08 V  slow process, cold, high supply
C5   ss_fast_rc     ss       1.6 V  -20 C  bcs       1.08 V  slow transistors, fast passives
C6   ff_slow_rc     ff       3.3 V  85 C   wcs       1.32 V  fast transistors, slow passives
C7   ss_logic_high  ss       1.6 V  -20 C  wcs       1.32 V  slow transistors, high VLOGIC
C8   ff_logic_low   ff       3.3 V  85 C   bcs       1.08 V  fast transistors, low VLOGIC
===  =============  =======  =====  =====  ========  ======  ===============================

2 Runs
------

The following table gives the outcome of each run. A run is met when every
row that it serves holds, missed when a row does not, and failed when a row
got no figure.

============================  ==========  ===  ======  ===  ===  ===  ===  ===  ===
Block                         Testbench   C1   C2      C3   C4   C5   C6   C7   C8
============================  ==========  ===  ======  ===  ===  ===  ===  ===  ===
error amplifier               stability   met  met     met  met  met  met  met  met
divider and soft-start        softstart   met  met     met  met  met  met  met  met
window comparator             regulation  met  met     met  met  met  met  met  met
level shifters                powerup     met  failed  met  met  met  met  met  met
pass array and current limit  core_limit  met  met     met  met  met  met  met  met
whole regulator               wakeup      met  met     met  met  met  met  met  met
============================  ==========  ===  ======  ===  ===  ===  ===  ===  ===

3 Rows
------

The following table gives the worst figure of each row at each crossing,
in the row's unit, as judged by ``signoff sim``.

==========  ==================  ===============================  ========  ============  ==========  =========  =========  =========  =========  ========
Testbench   Row                 Limit                            C1        C2            C3          C4         C5         C6         C7         C8
==========  ==================  ===============================  ========  ============  ==========  =========  =========  =========  =========  ========
stability   phase_margin        at least 45 deg                  76.292    73.368        72.578      77.861     73.858     75.572     78.013     72.14
softstart   softstart_tau       at most 0.65 us                  0.61429   0.39517       0.4099      0.58916    0.40891    0.59839    0.60264    0.40354
regulation  output_low          at least 1.164 V                 1.1952    1.1964        1.1947      1.1963     1.1963     1.1948     1.1963     1.1947
regulation  output_high         at most 1.236 V                  1.1971    1.1978        1.1967      1.1978     1.1978     1.1967     1.1978     1.1967
regulation  power_good          at least 0.97 V                  1.08      1.32          1.32        1.08       1.08       1.32       1.32       1.08
powerup     powerup_output      at most 0.1 V                    0.043112  not measured  0.045983    0.029514   0.02953    0.04149    0.028908   0.044611
powerup     powerup_enables     at most 0.1 V                    0.038353  not measured  0.041813    0.050469   0.059397   0.03289    0.048613   0.03979
core_limit  core_current_limit  at least 15, at most 35 mA       27.585    26.995        27.027      26.998     27.384     26.908     27.384     26.908
wakeup      function_typ        at least 1.164, at most 1.236 V  1.1998    1.1999        1.1996      1.1999     1.1999     1.1993     1.1999     1.1993
wakeup      function            at least 1.164, at most 1.236 V  1.1998    1.1999        1.1996      1.1999     1.1999     1.1993     1.1999     1.1993
wakeup      wake_time           at most 5 us                     4.008     2.5114        2.8636      3.4757     2.5286     3.8722     3.5182     2.8237
wakeup      wake_overshoot      at most 60 mV                    0.015368  0.0014209     4.9227e-05  0.0022485  0.0016263  0.0006849  0.0024255  0.011407
wakeup      wake_no_timeout     at most 0                        0         0             0           0          0          0          0          0
==========  ==================  ===============================  ========  ============  ==========  =========  =========  =========  =========  ========

4 Misses and failures
---------------------

The following rows were missed or could not be judged.

- powerup powerup_output at ff_cold_high: not measured: 2 of 4 runs gave no value: at ff_cold_high ramp=10m sample 1, ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.00166783, timestep = 6.25e-17: trouble with node "xbuf_bias.net1", run simulation(s) aborted and 1 more
- powerup powerup_enables at ff_cold_high: not measured: 2 of 4 runs gave no value: at ff_cold_high ramp=10m sample 1, ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.00166783, timestep = 6.25e-17: trouble with node "xbuf_bias.net1", run simulation(s) aborted and 1 more

5 Not run
---------

Rows with mismatch samples are judged on two fixed-seed samples for regulation and powerup
and are left out for the other testbenches. The testbenches line, quiescent,
powerdown, load_step and psrr do not run at the crossings. The sf and fs
process sections and the typical process are not crossed.
