Licora crossings
================

.. This file is written by make crossings (benches/crossings.py). Do not edit it.

Each block's shortest testbench runs once at the crossings of process,
temperature, supply, passives and VLOGIC that the specification's ranges
allow beyond the three locked corners. The figures below come from the
schematic netlists, in the run of ``make crossings`` on commit 69e768e with uncommitted changes.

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

============================  ==========  ======  ======  ======  ======  ======  ======  ======  ======
Block                         Testbench   C1      C2      C3      C4      C5      C6      C7      C8
============================  ==========  ======  ======  ======  ======  ======  ======  ======  ======
error amplifier               stability   met     failed  met     met     met     met     met     met
divider and soft-start        softstart   met     met     met     met     met     met     met     met
window comparator             regulation  met     met     met     met     met     met     met     met
level shifters                powerup     met     failed  met     failed  met     met     met     met
pass array and current limit  short       missed  missed  missed  missed  missed  missed  missed  missed
whole regulator               wakeup      met     met     met     met     met     met     met     met
============================  ==========  ======  ======  ======  ======  ======  ======  ======  ======

3 Rows
------

The following table gives the worst figure of each row at each crossing,
in the row's unit, as judged by ``signoff sim``.

==========  ===================  ===============================  =============  =============  =============  =============  =============  =============  ===========  =============
Testbench   Row                  Limit                            C1             C2             C3             C4             C5             C6             C7           C8
==========  ===================  ===============================  =============  =============  =============  =============  =============  =============  ===========  =============
stability   phase_margin         at least 45 deg                  71.351         not measured   68.255         71.45          68.32          70.647         71.706       67.874
softstart   softstart_tau        at most 0.65 us                  0.61429        0.39517        0.4099         0.58916        0.40891        0.59839        0.60264      0.40354
regulation  output_low           at least 1.164 V                 1.1948         1.1959         1.1949         1.1958         1.1958         1.195          1.1958       1.1949
regulation  output_high          at most 1.236 V                  1.1968         1.1973         1.1968         1.1974         1.1974         1.1968         1.1974       1.1968
regulation  power_good           at least 0.97 V                  1.08           1.32           1.32           1.08           1.08           1.32           1.32         1.08
powerup     powerup_output       at most 0.1 V                    0.043658       not measured   0.04712        not measured   0.028208       0.043425       0.027854     0.046576
powerup     powerup_enables      at most 0.1 V                    0.043607       not measured   0.04196        not measured   0.067163       0.037832       0.055        0.045775
short       current_limit        at least 15, at most 35 mA       27.452         26.785         26.881         26.786         27.229         26.733         27.233       26.73
short       limit_settling       at most 2 us                     1.3828         0.84965        0.95567        1.4799         1.0529         1.4529         1.3335       0.83299
short       ready_drop_on_short  at most 3.6 us                   3.4469         3.4466         3.4466         3.4468         3.4468         3.4466         3.4466       3.4468
short       short_release_peak   at most 1.26 V                   1.5838 missed  1.5695 missed  1.5829 missed  1.5773 missed  1.5584 missed  1.6708 missed  1.55 missed  1.6852 missed
wakeup      function_typ         at least 1.164, at most 1.236 V  1.1999         1.1999         1.2            1.1999         1.1999         1.1999         1.1999       1.1999
wakeup      function             at least 1.164, at most 1.236 V  1.1999         1.1999         1.2            1.1999         1.1999         1.1999         1.1999       1.1999
wakeup      wake_time            at most 5 us                     3.8914         2.4263         2.7378         3.3451         2.362          3.7601         3.4086       2.7555
wakeup      wake_overshoot       at most 60 mV                    0.0072863      3.8104e-05     3.836e-05      0.00037903     1.2006e-05     0.0027988      0.00057725   5.4587e-06
wakeup      wake_no_timeout      at most 0                        0              0              0              0              0              0              0            0
==========  ===================  ===============================  =============  =============  =============  =============  =============  =============  ===========  =============

4 Misses and failures
---------------------

The following rows were missed or could not be judged.

- stability phase_margin at ff_cold_high: not measured: 1 of 3 runs gave no value: at ff_cold_high iload=10m, the post of bench stability exited with 1: measure.py stability: the loop gain is negative at the lowest frequency, so the loop is positive feedback
- powerup powerup_output at ff_cold_high: not measured: 2 of 4 runs gave no value: at ff_cold_high ramp=10m sample 1, ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.00170943, timestep = 6.25e-17: trouble with node "xbuf_bias.net1", run simulation(s) aborted and 1 more
- powerup powerup_output at ss_cold_high: not measured: 1 of 4 runs gave no value: at ss_cold_high ramp=10m sample 1, ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.0017786, timestep = 6.25e-17: trouble with node "xbuf_bias.net1", run simulation(s) aborted and 1 more
- powerup powerup_enables at ff_cold_high: not measured: 2 of 4 runs gave no value: at ff_cold_high ramp=10m sample 1, ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.00170943, timestep = 6.25e-17: trouble with node "xbuf_bias.net1", run simulation(s) aborted and 1 more
- powerup powerup_enables at ss_cold_high: not measured: 1 of 4 runs gave no value: at ss_cold_high ramp=10m sample 1, ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.0017786, timestep = 6.25e-17: trouble with node "xbuf_bias.net1", run simulation(s) aborted and 1 more
- short short_release_peak at ss_hot_low short_at_wake=0: 1.5838 missed (listed in signoff/pending)
- short short_release_peak at ff_cold_high short_at_wake=1: 1.5695 missed (listed in signoff/pending)
- short short_release_peak at ff_hot_low short_at_wake=0: 1.5829 missed (listed in signoff/pending)
- short short_release_peak at ss_cold_high short_at_wake=1: 1.5773 missed (listed in signoff/pending)
- short short_release_peak at ss_fast_rc short_at_wake=0: 1.5584 missed (listed in signoff/pending)
- short short_release_peak at ff_slow_rc short_at_wake=0: 1.6708 missed (listed in signoff/pending)
- short short_release_peak at ss_logic_high short_at_wake=0: 1.55 missed (listed in signoff/pending)
- short short_release_peak at ff_logic_low short_at_wake=0: 1.6852 missed (listed in signoff/pending)

5 Not run
---------

Rows with mismatch samples are judged on two fixed-seed samples for regulation and powerup
and are left out for the other testbenches. The testbenches line, quiescent,
powerdown, load_step and psrr do not run at the crossings. The sf and fs
process sections and the typical process are not crossed.
The drawn core has no configuration yet, so the pass array and current limit are judged by the short testbench on the schematic.
