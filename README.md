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
2.5 uA, whose excess drives a PMOS clamp on the pass gate. Fast events (a short
that opens, load and input steps in 1 us) are met by fast paths in the
amplifier: an NMOS shunt on VOUT driven by a rise detector, a pull-up boost on
the pass gate and a feedforward from VIN's slope. A SystemVerilog sequencer in
the 1.2 V logic domain brings the blocks up one clock apart and reports ready
and timeout.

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
wiring outside the core. The sequencer is `logic/licora_seq.sv`.

## 2 Results

The figures below come from `signoff run signoff/licora.toml` at commit
459c17a, with the drawn core extracted (Magic, capacitance only, parallel
fingers merged) and every other block simulated from its schematic with
estimated wire loads. The typical corner is tt, VIN 2.5 V, 25 C and VLOGIC
1.2 V, slow_cold is ss, 1.6 V, -20 C and 1.08 V, and fast_hot is ff, 3.3 V,
85 C and 1.32 V.

The following table gives the figures of the specification's rows.

| Figure                                   | typ       | slow_cold | fast_hot  | Limit          |
|------------------------------------------|-----------|-----------|-----------|----------------|
| Output at 5 mA after wake-up             | 1.1999 V  | 1.1999 V  | 1.1999 V  | 1.164 to 1.236 V |
| Output over load, supply, 20 samples     | 1.1946 to 1.2046 V (all corners) | | | 1.164 to 1.236 V |
| Line, 1.6 V against 3.3 V at 10 mA       |           | 0.0002 % |          | 1 %            |
| Phase margin, 0.1 / 1 / 10 mA (deg)      | 75.0 / 91.0 / 94.0 | 77.9 / 94.0 / 96.5 | 72.2 / 88.3 / 91.1 | 45 deg      |
| Wake-up, enable to 2% of final, 5 mA     | 3.13 us | 3.52 us | 2.83 us | 5 us |
| Wake-up overshoot                        | below 0.01 mV at every corner | | | 60 mV |
| Current limit into 0.6 V                 | 26.7 mA | 27.2 mA | 26.7 mA | 15 to 35 mA |
| Current limit, 10 samples at typ         | 24.9 to 28.1 mA |        |           | 15 to 35 mA    |
| Limit settling, short in regulation      | 0.27 us | 0.33 us | 0.29 us | 2 us |
| Limit settling, short at wake-up         | 1.03 us | 1.23 us | 0.79 us | 2 us |
| Quiescent current, 3.3 V, worst load     | 36.6 uA |           |           | 50 uA          |
| Power-down current, 3.3 V, 85 C          |           |           | 0.941 uA | 1 uA          |
| Load step 0.5 to 5 mA, undershoot (stretch) | 110 mV | 100 mV | 122 mV | 200 mV |
| PSRR at 1 kHz, worst of 0.1 and 10 mA (stretch) | 50.8 dB | 50.6 dB | 50.3 dB | 45 dB |

The power-down current comes from `signoff sim signoff/licora.toml powerdown
--corner fast_hot` at commit e37d14d, with the sequencer's routed netlist
simulated as kit cells with the clock running. The sequencer draws 0.885 uA
of it, most of it in its flops and in the clock gate, which still follows the
clock (`doc/sequencer.rst`). Every other bench runs the sequencer's RTL under
d_cosim.

The wake-up at typical runs as planned. ss_run follows en by 0.52 us (two
synchroniser clocks and three enable steps), and nbias settles before it. The
slew boost takes the pass gate down from VIN, and VOUT follows vref_ss with no
overshoot. Ready rises about 1.1 us after the output settles, and timeout
stays low.

The real-number model (`model/licora_model.sv`), fitted from block decks at
each corner, wakes in 3.231, 3.561 and 3.023 us at typ, slow_cold and
fast_hot, within 3.3, 1.3 and 6.9 % of the transistors' 3.127, 3.516 and
2.828 us against the specification's 15 %. These figures come from the model
bench's runs of `make model-phases` at commit f1b510b, and `doc/model.rst`
describes the model.

The amplifier's fast paths hold the output through fast events. The
following table gives the rows of the project's own for them, from the same
run: the highest and lowest output and the number of excursions beyond 2%
after each event, at 0.1 and 10 mA where both apply.

| Event                                    | typ       | slow_cold | fast_hot  | Limit   |
|------------------------------------------|-----------|-----------|-----------|---------|
| Short to 0.6 V opens at 0.1 mA, peak     | 1.239 V | 1.228 V | 1.287 V | 1.26 V |
| Short opens, excursions                  | 2 | 2 | 3 | 1 |
| Load 0.1 to 10 mA in 1 us, trough        | 0.990 V | 1.004 V | 0.968 V | 1.0 V |
| Load 0.5 to 5 mA in 1 us, trough         | 1.090 V | 1.099 V | 1.078 V | 1.0 V |
| Load 10 to 0.1 mA in 1 us, peak          | 1.275 V | 1.284 V | 1.279 V | 1.26 V |
| Load 5 to 0.5 mA in 1 us, peak           | 1.2601 V | 1.2598 V | 1.2617 V | 1.26 V |
| Load release 10 to 0.1 mA, excursions    | 2 | 2 | 2 | 1 |
| VIN 1.6 to 3.3 V in 1 us, peak           | 1.353 V | 1.345 V | 1.361 V | 1.26 V |
| VIN rise at 0.1 mA, excursions           | 2 | 2 | 2 | 1 |
| VIN 3.3 to 1.6 V in 1 us, trough         | 0.995 V | 0.942 V | 1.116 V | 1.0 V |
| VIN fall at 0.1 mA, excursions           | 2 | 1 | 1 | 1 |
| Wake-up into 0.1 and 10 mA, peak         | 1.2002 V at most | | | 1.26 V |
| Wake-up into 0.1 and 10 mA, overshoot    | below 0.01 mV at every corner | | | 60 mV |

Nine of these rows are still missed at one corner or more: the short's
release at fast_hot, the 0.1 to 10 mA load step, the load release from 10 mA
(and from 5 mA at typ and fast_hot, by 0.1 and 1.7 mV), the input rise, the input fall at
typ and slow_cold, and the excursions after a released short, a load
release, an input rise and, at typ, an input fall. They stand in `signoff/pending` with their figures,
and `doc/failures.rst` records the attempts made on each. The 0.1 to 10 mA
step and the input fall (the review's 0.93 to 0.98 V and 0.84 to 0.86 V
before the fast paths) now end within 60 mV of 1.0 V, and the released short
within 30 mV of 1.26 V. The sink boost is still released as soon as the limit
lets go, since a hold of its cut lost operating points in mismatch samples.

Every corner's figure is in `build/signoff/licora/spec/table.md` after a run,
and the crossings of the corners are recorded in `doc/crossings.rst`. The
rows still missed, and the parts not built yet, are listed in
`signoff/pending`.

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
and x in turn and counts every output that is not 0 or 1. The testbench sees
only the outputs, so the flops inside the sequencer are checked through them.

## 3 Drawn core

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

`signoff run signoff/core.toml` at commit 459c17a gave zero DRC errors, an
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

## 4 Getting started

Two commands cover daily work:

```
make typ     # whole regulator at typical: wake-up time, output voltage, quiescent current
make test    # build, unit tests, rule script, signoff run on every configuration, pending list
```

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

`make signoff` writes the commit of each run to `build/signoff/NAME/commit`,
and the datasheet names it. The real-number model and its bench are described
in `doc/model.rst`, the sequencer in `doc/sequencer.rst`.

## 5 Tools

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

## 6 Bench CPU time

The table below lists the CPU time of one run of each bench at typical, as
measured by `signoff sim signoff/licora.toml BENCH --corner typ --samples 0`
on this machine, with the extracted core.

| Bench      | Analysis                                  | CPU a run |
|------------|-------------------------------------------|-----------|
| wakeup     | transient, sequencer under d_cosim        | 35 s      |
| short      | transient, sequencer, short and release   | 52 s      |
| quiescent  | transient, sequencer, four load plateaus  | 75 s      |
| load_step  | transient, sequencer                      | 58 s      |
| powerdown  | transient, enable low, routed sequencer as kit cells | 530 s |
| powerup    | transient, VLOGIC absent                  | 7 s       |
| softstart  | transient, divider and shifters           | 4 s       |
| regulation | DC sweep of the load                      | 4 s       |
| line       | DC sweep of VIN                           | 6 s       |
| stability  | AC, loop opened at the amplifier input    | 3 s       |
| psrr       | AC on VIN at two loads                    | 7 s       |
| fast_load  | transient, sequencer, load step and release | 47 s    |
| fast_line  | transient, sequencer, VIN rise and fall   | 48 s      |
| fast_wake  | transient, sequencer, wake-up             | 34 s      |
| core_limit | transient, drawn core alone               | 3 s       |
| model      | block decks, wake-up deck, model in Icarus | 52 s      |
| sequencer  | Icarus, Verilator build and run, reset test | 18 s    |
| cell_leakage | transient, five kit cells               | 12 s      |
| flow       | Yosys and the stock OpenROAD flow          | 97 s wall on 1 core |

A whole `signoff run signoff/licora.toml` took about 7 minutes on 8 cores
before the power-down bench took the routed sequencer, which adds about 11
minutes of CPU at fast_hot, and `signoff run signoff/core.toml` about 15 s.

## 7 Repository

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
