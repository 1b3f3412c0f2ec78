Licora crossings
================

.. This file is written by make crossings (benches/crossings.py). Do not edit it.

Each block's shortest testbench runs once at the crossings of process,
temperature, supply, passives and VLOGIC that the specification's ranges
allow beyond the three locked corners. The figures below come from the
schematic netlists with the drawn core extracted (Magic, capacitance only),
in the run of ``make crossings`` on commit 459c17a.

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

============================  ==========  ===  ===  ===  ===  ===  ===  ===  ===
Block                         Testbench   C1   C2   C3   C4   C5   C6   C7   C8
============================  ==========  ===  ===  ===  ===  ===  ===  ===  ===
error amplifier               stability   met  met  met  met  met  met  met  met
divider and soft-start        softstart   met  met  met  met  met  met  met  met
window comparator             regulation  met  met  met  met  met  met  met  met
level shifters                powerup     met  met  met  met  met  met  met  met
pass array and current limit  core_limit  met  met  met  met  met  met  met  met
whole regulator               wakeup      met  met  met  met  met  met  met  met
============================  ==========  ===  ===  ===  ===  ===  ===  ===  ===

3 Rows
------

The following table gives the worst figure of each row at each crossing,
in the row's unit, as judged by ``signoff sim``.

==========  ========================  ===============================  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ========
Testbench   Row                       Limit                            C1          C2          C3          C4          C5          C6          C7          C8
==========  ========================  ===============================  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ========
stability   phase_margin              at least 45 deg                  76.154      73.201      72.463      77.714      73.695      75.679      77.871      72.178
stability   crossing_phase_margin     at least 45 deg                  77.874      73.201      73.409      77.714      73.695      77.547      77.871      73.203
softstart   softstart_tau             at most 0.65 us                  0.61429     0.39517     0.4099      0.58916     0.40891     0.59839     0.60264     0.40354
regulation  output_low                at least 1.164 V                 1.1945      1.1957      1.1946      1.1956      1.1955      1.1947      1.1956      1.1946
regulation  output_high               at most 1.236 V                  1.1977      1.1983      1.1977      1.1984      1.1984      1.1977      1.1984      1.1977
regulation  power_good                at least 0.97 V                  1.08        1.32        1.32        1.08        1.08        1.32        1.32        1.08
powerup     powerup_output            at most 0.1 V                    0.042542    0.02915     0.04537     0.029223    0.029029    0.041202    0.028473    0.044213
powerup     powerup_enables           at most 0.1 V                    0.03843     0.051869    0.042626    0.050608    0.059516    0.033073    0.048712    0.039983
powerup     crossing_powerup_output   at most 0.1 V                    0.00053989  0.000456    0.000456    0.00053989  0.00043701  0.00061357  0.00053989  0.000456
powerup     crossing_powerup_enables  at most 0.1 V                    0.028684    0.02478     0.02478     0.028684    0.034863    0.020499    0.028684    0.02478
core_limit  core_current_limit        at least 15, at most 35 mA       27.585      26.995      27.027      26.998      27.384      26.908      27.384      26.908
wakeup      function_typ              at least 1.164, at most 1.236 V  1.1999      1.1999      1.1999      1.1999      1.1999      1.1999      1.1999      1.1999
wakeup      function                  at least 1.164, at most 1.236 V  1.1999      1.1999      1.1999      1.1999      1.1999      1.1999      1.1999      1.1999
wakeup      wake_time                 at most 5 us                     4.0046      2.5104      2.8636      3.4737      2.5241      3.8778      3.5154      2.8281
wakeup      wake_overshoot            at most 60 mV                    0.012007    0.00012177  8.4634e-05  0.00054643  8.0112e-05  0.0053405   0.00081871  2.59e-05
wakeup      wake_no_timeout           at most 0                        0           0           0           0           0           0           0           0
==========  ========================  ===============================  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ========

4 Misses and failures
---------------------

Every row held at every crossing.

5 Not run
---------

Rows with mismatch samples are judged on two fixed-seed samples for regulation and powerup
and are left out for the other testbenches. The testbenches line, quiescent,
powerdown, load_step and psrr do not run at the crossings. The sf and fs
process sections and the typical process are not crossed.
