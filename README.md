# Licora

Licora is a 1.2 V low-dropout regulator on IHP SG13G2 for the always-on island
of an image-sensor companion chip. It runs from 1.6 to 3.3 V between -20 and
85 C and delivers 0.1 to 10 mA into its own 300 pF cap_cmim output capacitor,
with nothing off chip. It draws under 1 uA in power-down and is back in
regulation within 5 us of enable. A scaled-sense current limit guards against a
short, also one that is present at wake-up.

The regulation loop is a PMOS-input folded-cascode error amplifier driving a
PMOS pass device, Miller-compensated from the output to the pass gate through a
nulling resistor. A sense unit beside the 1000 units of the pass array carries
a thousandth of the output current into a 10:1 current comparator against
2.5 uA, whose excess drives a PMOS clamp on the pass gate. A
ripple-cancellation stage in the amplifier takes the current of a cap_cmim
from VIN into a class-AB input and mirrors it into the pass gate in both
directions, so that the gate follows VIN and the pass device's Vsg holds as VIN
moves: it sets the supply rejection from 10 kHz to 1 MHz and holds VOUT
through input ramps and 1 us input steps. Load steps and a short that opens
are met by fast paths in the amplifier: an NMOS shunt on VOUT driven by a rise
detector and a pull-up boost on the pass gate. A SystemVerilog sequencer in
the 1.2 V logic domain brings the blocks up one clock apart, reports ready and
timeout, and stops its own clock in power-down behind the kit's AND gate.

## 1 Block diagram

```
  VIN ─────┬────────────────┬──────────────────────┬──────────────┐
           │                │ gate                 │              │
  VREF ─[divider: soft-start]─ vref_ss ─►[ ea + boost ]──►[ pass 1000:1 ]──┬── VOUT
     │     │  fb ◄───────────────────────  │  Cc,Rz│        │ sense         │   300 pF cmim
     │  [divider: ladder and discharge] ◄──┴───────┼────────┼───────────────┘
     │     │ tap_lo, tap_hi                        │ clamp  ▼
     └──►[ window ]──► pg ─┐                       └────[ ilimit ]── boost cut-off ─► ea
  IBIAS ─►[ ea bias input ]── nbias ─► ilimit, window
  CLK, RST_N, EN ─►[ licora_seq ]─► en_bias en_amp en_pass ss_run ─►[ shifter x4 ]─► VIN domain
                        ▲ pg                         ready, timeout ◄─┘
```

The blocks are hand-written SPICE subcircuits in `circuits/`, one a file, on
sg13_hv devices, rppd resistors and cap_cmim capacitors. The pass array, its
sense unit and the current limit form one drawn cell, `core`
(`circuits/core.spice`). `circuits/licora.spice` is the top level with the
four shifters, the output capacitor and the estimated wire loads of the
wiring outside the core. The ripple-cancellation stage is a section of
`circuits/ea.spice`, from VIN to the gate. Every cap_cmim is a plate of at
most 75 um square: Cc and the stage's Cs are two plates of 5 pF each, and the
output capacitor is 40 plates of 70.7 um. The sequencer is
`logic/licora_seq.sv`.

## 2 Results

The figures below come from `make signoff` at commit b718b14, which ran
`signoff run signoff/core.toml` and `signoff run signoff/licora.toml`. The
drawn core is simulated from its extraction (Magic, capacitance only, parallel
fingers merged), and every other block from its schematic with estimated wire
loads. The sequencer runs as RTL under d_cosim, except in the power-down and
sequence_phases benches, which simulate the netlist that the stock OpenROAD
flow routed as kit cells at transistor level. The typical corner is tt, VIN
2.5 V, 25 C and VLOGIC 1.2 V, slow_cold is ss, 1.6 V, -20 C and 1.08 V, and
fast_hot is ff, 3.3 V, 85 C and 1.32 V.

The following table gives every row of the two configurations, the
specification's and the project's own. Each corner's entry is the worst figure
over the row's conditions and samples there (the range where the row has both
bounds), and an empty entry is a corner at which the row is not judged. The
sequencer and flow rows run once, at no analog corner, and are listed under
typ. A pending row stands in `signoff/pending` with its reason.

| Row | typ | slow_cold | fast_hot | Limit | Source | Status |
|---|---|---|---|---|---|---|
| function_typ | 1.2 |  |  | 1.164 to 1.236 V | schematic, core extracted | met |
| function | 1.2 | 1.2 | 1.201 | 1.164 to 1.236 V | schematic, core extracted | met |
| output_low | 1.191 | 1.191 | 1.191 | at least 1.164 V | schematic, core extracted | met |
| output_high | 1.207 | 1.206 | 1.207 | at most 1.236 V | schematic, core extracted | met |
| line_regulation |  | 0.03839 |  | at most 1 % | schematic, core extracted | met |
| phase_margin | 75.02 | 77.88 | 72.2 | at least 45 deg | schematic, core extracted | met |
| wake_time | 2.89 | 3.464 | 2.74 | at most 5 us | schematic, core extracted | met |
| wake_overshoot | 9.99e-05 | 0.0008495 | 6.955 | at most 60 mV | schematic, core extracted | met |
| current_limit | 26.67 | 27.21 | 26.68 | 15 to 35 mA | schematic, core extracted | met |
| current_limit_mismatch | 24.44 to 27.71 |  |  | 15 to 35 mA | schematic, core extracted | met |
| limit_settling | 1.502 | 1.337 | 1.143 | at most 2 us | schematic, core extracted | met |
| quiescent_current | 43.47 |  |  | at most 50 uA | schematic, core extracted | met |
| powerdown_current |  |  | 0.695 | at most 1 uA | schematic, core extracted, routed sequencer | met |
| model_wake_time | 5.907 | 1.197 | 4.605 | at most 15 % | model | met |
| sequencer_bench | 0 |  |  | at most 0 | RTL with the model | met |
| sequencer_reset | 0 |  |  | at most 0 | RTL with the model | met |
| flow_violations | 0 |  |  | at most 0 | routed netlist | met |
| flow_setup_slack | 48.62 |  |  | at least 0 ns | routed netlist | met |
| flow_hold_slack | 0.1367 |  |  | at least 0 ns | routed netlist | met |
| wake_no_timeout | 0 | 0 | 0 | at most 0 | schematic, core extracted | met |
| powerup_output |  | 0.02916 | 0.04631 | at most 0.1 V | schematic, core extracted | met |
| powerup_enables |  | 0.04915 | 0.04043 | at most 0.1 V | schematic, core extracted | met |
| softstart_tau | 0.4911 | 0.6032 | 0.403 | at most 0.65 us | schematic, core extracted | met |
| ready_drop_on_short | 3.447 | 3.447 | 3.447 | at most 3.6 us | schematic, core extracted | met |
| ready_through_load_step | 1 | 1 | 1 | at least 1 | schematic, core extracted | met |
| short_release_peak | 1.237 | 1.228 | 1.285 | at most 1.26 V | schematic, core extracted | missed, pending |
| power_good | 1.2 | 1.08 | 1.32 | at least 0.97 V | schematic, core extracted | met |
| fast_load_step_trough | 0.9907 | 1.005 | 0.9688 | at least 1 V | schematic, core extracted | missed, pending |
| fast_load_step_peak | 1.2 | 1.2 | 1.202 | at most 1.26 V | schematic, core extracted | met |
| fast_load_release_peak | 1.275 | 1.284 | 1.279 | at most 1.26 V | schematic, core extracted | missed, pending |
| fast_load_release_trough | 1.14 | 1.162 | 1.1 | at least 1 V | schematic, core extracted | met |
| fast_load_step_excursions | 1 | 1 | 1 | at most 1 | schematic, core extracted | met |
| fast_load_release_excursions | 2 | 2 | 2 | at most 1 | schematic, core extracted | missed, pending |
| fast_line_rise_peak | 1.236 | 1.222 | 1.253 | at most 1.26 V | schematic, core extracted | met |
| fast_line_fall_peak | 1.225 | 1.218 | 1.235 | at most 1.26 V | schematic, core extracted | met |
| fast_line_fall_trough | 1.14 | 1.151 | 1.121 | at least 1 V | schematic, core extracted | met |
| fast_line_rise_excursions | 1 | 0 | 2 | at most 1 | schematic, core extracted | missed, pending |
| fast_line_fall_excursions | 2 | 1 | 2 | at most 1 | schematic, core extracted | missed, pending |
| fast_wake_peak | 1.2 | 1.2 | 1.223 | at most 1.26 V | schematic, core extracted | met |
| fast_wake_overshoot | 0.000342 | 0.002968 | 21.22 | at most 60 mV | schematic, core extracted | met |
| fast_wake_excursions | 1 | 1 | 1 | at most 1 | schematic, core extracted | met |
| short_release_excursions | 2 | 2 | 3 | at most 1 | schematic, core extracted | missed, pending |
| sequence_phases_partial | 0 | 0 | 0 | at most 0 | routed netlist as kit cells | met |
| flow_gating_slack | 0.3605 |  |  | at least 0 ns | routed netlist | met |
| wake_pg_output | 1.191 | 1.187 | 1.201 | at least 1.1496 V | schematic, core extracted | met |
| wake_ready_output | 1.196 | 1.193 | 1.201 | at least 1.1496 V | schematic, core extracted | met |
| sleep_current |  |  | 0.05616 | at most 1 uA | schematic, core extracted | met |
| crossing_phase_margin |  |  | 73.22 | at least 45 deg | schematic, core extracted | met |
| crossing_powerup_output |  | 0.0005503 | 0.0004892 | at most 0.1 V | schematic, core extracted | met |
| crossing_powerup_enables |  | 0.02902 | 0.02515 | at most 0.1 V | schematic, core extracted | met |
| psrr_10khz | 58.03 | 49.41 | 50.98 | at least 45 dB | schematic, core extracted | met |
| psrr_100khz | 35.71 | 29.54 | 34.6 | at least 30 dB | schematic, core extracted | missed, pending |
| psrr_1mhz | 10.4 | 10.45 | 8.767 | at least 10 dB | schematic, core extracted | missed, pending |
| psrr_lowest | 0.3801 | 0.3004 | 0.1366 | at least 0 dB | schematic, core extracted | met |
| line_ramp_low | 1.192 | 1.193 | 1.191 | at least 1.164 V | schematic, core extracted | met |
| line_ramp_high | 1.207 | 1.205 | 1.209 | at most 1.236 V | schematic, core extracted | met |
| stage_rest_current | -0.1976 to 0.2051 | -0.218 to 0.2275 | -0.1751 to 0.1783 | -0.3 to 0.3 uA | schematic, core extracted | met |
| output_noise | 62.14 |  |  | at most 100 uVrms | schematic, core extracted | met |
| load_step_undershoot | 109.1 | 99.63 | 121.8 | at most 200 mV | schematic, core extracted | met (stretch) |
| psrr | 70.21 | 66.4 | 51.94 | at least 45 dB | schematic, core extracted | met (stretch) |
| core_current_limit | 26.88 | 27.38 | 26.91 | 15 to 35 mA | extracted | met |

Every binding row of the specification is met. The model agrees with the
transistors' wake-up within 5.9 %, the sequencer passes its testbench in
Icarus and Verilator and its reset test, and the routed sequencer has no
routing violation, 0.137 ns of hold slack and 0.361 ns of gating hold slack on
the AND's enable at worst. Power-down draws 0.695 uA at fast_hot, of which the
routed sequencer takes 0.642 uA from VLOGIC (the leakage of its 19 flops and
62 other cells, with its clock stopped), so the limit holds with 0.31 uA of
margin. The sequencer's 0.4 uA share is still missed; `doc/sequencer.rst`
gives why each flop stays, and the miss stands in `signoff/pending`. Over the
first 10 ms of a power-down from regulation, the regulator and its four enable
buffers draw 0.056 uA on average at fast_hot (row sleep_current, without the
sequencer), and the current stays that low through the 10 ms. During a
wake-up, pg and ready are high only with VOUT at 1.187 V or more, above the
window's lowest assert point of 1.1496 V (rows wake_pg_output and
wake_ready_output).

The ripple-cancellation stage draws 7.8 uA at typ and 3.3 V (read through a
0 V meter in a scratch copy of the regulation bench) and meets the
rejection at 10 kHz (49.4 dB at worst against 45 dB), the lowest rejection up
to 10 MHz (0.14 dB, against 0 dB), the 10 us input ramps (VOUT within 1.191 to
1.210 V) and, at every corner, the 1 us input steps' peak and trough, which
peaked at 1.341 to 1.361 V and fell to 0.942 V at slow_cold before it
(commit 7805861). Two of its rows are missed at one corner
each: 100 kHz at slow_cold and 10 mA (29.5 dB against 30 dB) and 1 MHz at
fast_hot and 10 mA (8.77 dB against 10 dB). Without mismatch they read 29.97
and 10.18 dB (`signoff sim signoff/licora.toml psrr --samples 0` at b718b14).
These rows take the worst of five mismatch samples, and the switch added on
boost_cut at commit d2a6041 moved the draws of every device after it, so the
samples differ from those of earlier runs. Its net rest current into the gate
is within 0.23 uA at 3 sigma, and the output noise is 62 uVrms from 10 Hz to
100 kHz at typ against 100 uVrms.

Seven rows of the project's own for fast events are still missed at one corner
or more: the short's release at fast_hot, the 0.1 to 10 mA load step, the load
release from 10 mA (and from 5 mA at fast_hot, by 1.6 mV), and the excursions
after a released short, a load release, an input rise at fast_hot and an input
fall at typ and fast_hot. They stand in `signoff/pending` with their figures,
and `doc/failures.rst` records the attempts made on each (entries 33 to 47
and 61 to 78).

Four planted faults, each a patch that `signoff run` applies to a copy, show
that the rows catch slips a designer could make. The following table lists
them, and each was caught in the run above.

| Patch                                      | Slip                                                       | Caught by |
|--------------------------------------------|------------------------------------------------------------|-----------|
| `tests/faults/ladder_unit_short.patch`     | one ladder unit's length typed a decade short (circuit)    | row function_typ |
| `tests/faults/softstart_cap_copied.patch`  | the soft-start capacitor drawn at the Miller capacitor's size, which doubles the model's tau_ss (circuit) | row softstart_tau |
| `tests/faults/core_sense_strip.patch`      | the sense net given to the strip beside the sense unit's drain in the drawing script (layout) | LVS of `signoff/core.toml` |
| `tests/faults/timeout_count_last.patch`    | the wake-up count's last value typed one clock long in the sequencer RTL (logic) | row sequencer_bench |

Every corner's figure is in `build/signoff/licora/spec/table.md` after a run,
`doc/datasheet.md` gives them as a datasheet with the main curves, and the
crossings of the corners are recorded in `doc/crossings.rst`.

## 3 Sequencer and model

The sequencer's testbench `logic/tb/licora_seq_tb.sv` connects `licora_seq`
to the real-number model as in the regulator, with a 10 MHz clock, and runs in
Icarus and in Verilator. A reference inside the testbench synchronises en and
pg with two flops of its own, and every output is compared with it on each
falling clock edge. The following table gives the steps it runs.

| Step                               | Expected                                                  |
|------------------------------------|-----------------------------------------------------------|
| wake-up into 0.1, 5 and 10 mA      | enables one clock apart after the synchronised en, ready on the fourth clock of pg with ss_run, no timeout |
| load steps of 1 us inside the range, a 1 us short | ready held (pg low for fewer than 32 clocks) |
| short to 0.6 V through 1 Ohm in regulation | ready low on the 32nd clock of pg low, no timeout, ready back after the short opens |
| short present at wake-up           | timeout 64 clocks after en_bias, held with the regulator on until en falls |
| en low                             | every output low at the next clock after the synchronised en |
| en pulses and dips shorter than a clock at several phases | either nothing changes or the whole sequence runs and ends, never a part of the outputs |
| rst_n low with clk high and low    | every output low within 1 ns                              |

en changes only while clk is low, except in the short pulses. The reset test
`logic/tb/licora_seq_reset_tb.sv` holds rst_n low with clk, en and pg at 0, 1
and x in turn and counts every output that is not 0 or 1. The testbench also
reads the flops inside the sequencer by name, and checks that every flop behind
the synchroniser is cleared from the second clock with the synchronised en low
that busy is high exactly while a flop is set, that busy_held, the clock
gate's enable besides en, follows busy at every falling edge, and that the
gated clock holds still once the logic has cleared with en low.

The clock gate is the kit's two-input AND, clocked on its B input, whose
output cannot move while its enable is low, so no node inside the sequencer
toggles in power-down. Its enable is en or busy_held, a flop on the falling
edge of the gated clock, so that it changes only while clk is low. The flow
keeps both cells, fails unless clk has one load, and times the gating checks
on the AND's enable. The bench `sequence_phases` runs the routed netlist as
kit cells at transistor level with en rising at five phases of clk, two of
them while clk is high, and found no partial sequence at any corner.

The real-number model `model/licora_model.sv` holds one module a block. The
model bench fits its parameters from block decks at the corner it is given,
runs the transistor wake-up deck and the model with the sequencer RTL in
Icarus, and prints both wake-up times. `doc/model.rst` gives its equations and
fits, and `doc/model_phases.rst` the wake-up over 25 phases of en against the
clock (`make model-phases`, outside CI, recorded at commit f1b510b before the
ripple-cancellation stage). The model carries the stage's own settling after
amp_on, which shortens the transistors' wake-up by 0.24 us at typ. The
following table gives the three corners of the run above.

| Corner    | Model     | Transistors | Error  |
|-----------|-----------|-------------|--------|
| typ       | 3.061 us  | 2.890 us    | 5.9 %  |
| slow_cold | 3.506 us  | 3.464 us    | 1.2 %  |
| fast_hot  | 2.614 us  | 2.740 us    | 4.6 %  |

The sequencer, its clock gating, its power-down budget and its flow are
described in `doc/sequencer.rst`.

## 4 Drawn core

The cell `core` holds the 1000 pass units, the sense unit and the current
limit. `layout/core.tcl` draws it in Magic from the kit's device generators.
Its 11 rows of pass fingers share one NWell with an ntap ring, with a dummy at
each end of every row. The sense unit sits in the centre row with pass units
on both sides at the same pitch. VIN and VOUT are strapped on Metal2 to
Metal4 and reach TopMetal1 bars sized for 35 mA. The 10:1 NMOS mirror is one
row of eleven units and two dummies with the scaled unit at the centre, inside
a ptap ring, and the threshold source's units stand symmetric about the mirror
diode. The core measures 88.7 x 68.2 um.

![Drawn core](doc/core_layout.png)

`signoff run signoff/core.toml` at commit b718b14 gave zero DRC errors, an
LVS match and the current limit of the core alone, the following figures from
the extracted netlist.

| Figure                           | typ       | slow_cold | fast_hot  | Limit       |
|----------------------------------|-----------|-----------|-----------|-------------|
| Current into a short to 0.6 V    | 26.9 mA | 27.4 mA | 26.9 mA | 15 to 35 mA |
| Area                             | 6050 um2  |           |           |             |

`layout/rules.py` measures two of the kit's rules on the GDS as the
specification states them, LU.b (every part of an N+ area outside a well within
20 um of a substrate tie) and the spacing beside wide Metal1 to Metal5 and
TopMetal2 lines. It finds no violation on the core. Magic keeps every finger
as its own device, so `layout/merge_fingers.py` merges parallel fingers before
the netlist is simulated, and the core holds 18 devices instead of 1081.

## 5 Getting started

Two commands cover daily work:

```
make typ     # whole regulator at typical: wake-up time, output voltage, quiescent current
make test    # build, unit tests, rule script, signoff run on every configuration, pending list
```

`make typ` builds only the sequencer's RTL and the drawn core, which its two
benches use, and runs the two benches side by side. On a fresh clone at
commit e60aa79, with the benches still run one after the other and other
simulations sharing the machine, it took 138 s; on an already built clone at
b0944cb, side by side, 99 s.

The other targets are listed in the following table.

| Target                        | Action |
|-------------------------------|--------|
| `make corners`                | every bench at every corner in one `signoff sim` over `JOBS` cores (default 8) |
| `make corners CORNER=slow_cold` | the same at one corner |
| `make core`                   | draws the core, runs `signoff run signoff/core.toml`, then every regulator bench at typical with the extracted core |
| `make rules`                  | LU.b and wide-metal spacing on `build/core/core.gds` |
| `make crossings`              | each block's shortest bench at eight crossings of the corners, recorded in `doc/crossings.rst`, outside CI |
| `make core-picture`           | redraws `doc/core_layout.png` from the GDS |
| `make model`                  | the model bench at each corner (`CORNER` as above), then the model's wake-up beside the transistors' |
| `make model-phases`           | the model's wake-up over 25 phases of en against the clock at every corner, recorded in `doc/model_phases.rst`, outside CI |
| `make seq-sim`                | the sequencer's testbench in Icarus and Verilator around the model, and its reset test in Icarus |
| `make datasheet`              | writes `doc/datasheet.md` and its plots in `doc/datasheet/` from the last `make signoff` |
| `make seq`                    | the sequencer's testbench and reset test (`make seq-sim`), then the flow's figures; `make build` runs the flow on `NUM_CORES` cores (default 3) |

`make signoff` runs `signoff run` on every configuration and writes the commit
of each run to `build/signoff/NAME/commit`, which the datasheet names. `make
test` is the project's test command, and CI (`.ci/run`) calls it. The real-number model and its bench are described
in `doc/model.rst`, the sequencer in `doc/sequencer.rst`.

## 6 Tools

The project needs the following tools, all installed on the development
machines:

| Tool                      | Use                                                  |
|---------------------------|------------------------------------------------------|
| signoff                   | sign-off of every configuration in `signoff/`        |
| ngspice 45                | every bench, with d_cosim for the sequencer          |
| Icarus Verilog            | the sequencer's RTL under d_cosim, its testbench and reset test |
| Verilator 5               | the sequencer's testbench (`--binary --timing`)      |
| Yosys, OpenROAD flow at `$FLOW_HOME` | the sequencer's synthesis, placement and routing |
| Magic                     | the core's drawing script and its extraction         |
| KLayout, netgen           | DRC and LVS inside `signoff`                         |
| IHP SG13G2 at `$PDK_ROOT` | device models, device generators and the sg13g2_buf_1 output buffers |
| Python 3, NumPy, pytest, klayout | the bench measurements, the rule script and their tests |
| matplotlib                | the datasheet's plots                                |

`signoff` is the project's sign-off. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`.

## 7 Bench CPU time

The table below lists the CPU time of one run of each bench at typical, as
measured by `signoff sim signoff/licora.toml BENCH --corner typ --samples 0`
on this machine, with the extracted core. The benches wakeup, quiescent,
regulation, psrr, fast_line, line_ramp, noise and sequence_phases, and
powerdown at fast_hot, were timed at commit c3c9edc with one bench running at
a time beside other simulations. short, load_step, powerup, softstart, line,
stability, fast_load, fast_wake and core_limit were timed at commit 459c17a,
before the ripple-cancellation stage, and cell_leakage and sequencer in single
runs while they were written, and sleep at fast_hot at commit fab562e beside
other simulations. The model's time is the bench's own CPU count
at c3c9edc (53 to 69 s over the three corners), and the flow's is its wall
time at 7805861 on 3 cores.

| Bench      | Analysis                                  | CPU a run |
|------------|-------------------------------------------|-----------|
| wakeup     | transient, sequencer under d_cosim        | 35 s      |
| short      | transient, sequencer, short and release   | 52 s      |
| quiescent  | transient, sequencer, four load plateaus  | 73 s      |
| load_step  | transient, sequencer                      | 58 s      |
| powerdown  | transient, enable low, routed sequencer as kit cells, at fast_hot | 234 s |
| sleep      | transient, 10 ms of power-down after regulation, at fast_hot | 15 s |
| powerup    | transient, VLOGIC absent                  | 7 s       |
| softstart  | transient, divider and shifters           | 4 s       |
| regulation | DC sweep of the load                      | 4 s       |
| line       | DC sweep of VIN                           | 6 s       |
| stability  | AC, loop opened at the amplifier input    | 3 s       |
| psrr       | AC on VIN at two loads                    | 8 s       |
| fast_load  | transient, sequencer, load step and release | 47 s    |
| fast_line  | transient, sequencer, VIN rise and fall, two loads | 88 s |
| fast_wake  | transient, sequencer, wake-up             | 34 s      |
| line_ramp  | transient, sequencer, 10 us VIN ramps, two loads | 125 s |
| noise      | noise, rppd check and two loads           | 10 s      |
| sequence_phases | transient, routed sequencer as kit cells, five phases of en at a 0.1 ns step | 1110 s |
| core_limit | transient, drawn core alone               | 3 s       |
| model      | block decks, wake-up deck, model in Icarus | 54 s      |
| sequencer  | Icarus, Verilator build and run, reset test | 18 s    |
| cell_leakage | transient, five kit cells               | 12 s      |
| flow       | Yosys and the stock OpenROAD flow          | 90 s wall on 3 cores |

The phase bench runs 15 transients, five at each corner, and takes about
55 minutes of CPU in a sign-off. `make signoff` on a fresh clone at commit
b718b14 took 22 min 35 s of wall time and 159 min of CPU on 8 cores for the
build, both configurations and their four planted faults, while other
simulations shared the machine.

## 8 Repository

| Path              | Content                                              |
|-------------------|------------------------------------------------------|
| `circuits/`       | block subcircuits and the top level                  |
| `logic/`          | the wake-up sequencer, its flow script (`logic/flow/`), and in `logic/tb/` its testbench and reset test |
| `model/`          | the real-number model and its wake-up testbench      |
| `layout/`         | the core's drawing script, the rule script, the finger merge and the picture's script |
| `benches/`        | ngspice decks, their fixtures, `measure.py`, the crossings' generator, and the model bench (`model.py`, block decks in `benches/model/`, `model_phases.py`) |
| `signoff/`        | the configurations, the locked limits, the pending list |
| `tests/`          | unit tests, their cases and the planted faults       |
| `doc/`            | sequencer and model descriptions, design review table, failure log, crossings record, the model's phase record, the core's picture and the datasheet's generator |
