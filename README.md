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

## 2 Results at typical

The following figures come from `signoff run signoff/licora.toml` on the
schematic (typical corner: tt, VIN 2.5 V, 25 C, VLOGIC 1.2 V). No layout is
extracted yet.

| Figure                                   | Value     | Limit          | Source    |
|------------------------------------------|-----------|----------------|-----------|
| Output at 5 mA after wake-up             | 1.1999 V  | 1.164 to 1.236 | schematic |
| Wake-up, enable to 2% of final, 5 mA     | 3.02 us   | 5 us           | schematic |
| Wake-up overshoot                        | 0 mV      | 60 mV          | schematic |
| Quiescent current, 3.3 V, worst load     | 34.2 uA   | 50 uA          | schematic |
| Phase margin, 0.1 / 1 / 10 mA            | 70 / 85 / 88 deg | 45 deg  | schematic |
| Current limit into 0.6 V                 | 26.7 mA   | 15 to 35 mA    | schematic |
| Limit settling, short in regulation      | 0.18 us   | 2 us           | schematic |
| Limit settling, short at wake-up         | 1.11 us   | 2 us           | schematic |
| Load step 0.5 to 5 mA, undershoot        | 87 mV     | 200 mV         | schematic |
| PSRR at 1 kHz, worst of 0.1 and 10 mA    | 50.4 dB   | 45 dB          | schematic |

The wake-up at typical runs as planned. ss_run follows en by 0.52 us (two
synchroniser clocks and three enable steps). nbias settles within 2% 0.28 us
after en_bias, before ss_run. The boost takes the pass gate 0.5 V down from VIN
0.36 us after ss_run, and VOUT leaves ground 0.38 us after ss_run. It then
follows vref_ss at about 1.25 V/us with no overshoot and is within 2% of its
final value 3.02 us after en. Ready rises 4.12 us after en, and timeout stays
low.

Power-down current is judged at fast_hot (3.3 V, 85 C): 0.061 uA against
1 uA, from the same run. Every corner's figure is in
`build/signoff/licora/spec/table.md` after a run. The rows still missed, and
the parts not built yet, are listed in `signoff/pending`.

## 3 Getting started

Two commands cover daily work:

```
make typ     # whole regulator at typical: wake-up time, output voltage, quiescent current
make test    # build, unit tests, signoff run on every configuration, pending list
```

`make corners` runs every bench at every corner, and `make corners
CORNER=slow_cold` at one. `make core`, `make model`, `make seq` and
`make datasheet` are not built yet and exit with an error that says so.

## 4 Tools

The project needs the following tools, all installed on the development
machines:

| Tool                      | Use                                                  |
|---------------------------|------------------------------------------------------|
| signoff                   | sign-off of every configuration in `signoff/`        |
| ngspice 45                | every bench, with d_cosim for the sequencer          |
| Icarus Verilog            | the sequencer's RTL under d_cosim                    |
| IHP SG13G2 at `$PDK_ROOT` | device models and the sg13g2_buf_1 output buffers    |
| Python 3, NumPy, pytest   | the bench measurements and their tests               |

`signoff` is the project's sign-off. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`.

## 5 Bench CPU time

The table below lists the CPU time of one run of each bench at typical, as
measured by `signoff sim signoff/licora.toml BENCH --corner typ --samples 0`
on this machine.

| Bench      | Analysis                                  | CPU a run |
|------------|-------------------------------------------|-----------|
| wakeup     | transient, sequencer under d_cosim        | 24 s      |
| short      | transient, sequencer under d_cosim        | 28 s      |
| quiescent  | transient, sequencer, four load plateaus  | 45 s      |
| load_step  | transient, sequencer                      | 35 s      |
| powerdown  | transient, enable low                     | 20 s      |
| powerup    | transient, VLOGIC absent                  | 3 s       |
| softstart  | transient, divider and shifters           | 4 s       |
| regulation | DC sweep of the load                      | 2 s       |
| line       | DC sweep of VIN                           | 3 s       |
| stability  | AC, loop opened at the amplifier input    | 2 s       |
| psrr       | AC on VIN at two loads                    | 3 s       |

A whole `signoff run signoff/licora.toml` took 2 to 3 minutes on 8 cores.

## 6 Repository

| Path              | Content                                              |
|-------------------|------------------------------------------------------|
| `circuits/`       | block subcircuits and the top level                  |
| `logic/`          | the wake-up sequencer                                |
| `benches/`        | ngspice decks, their fixtures and `measure.py`       |
| `signoff/`        | the configuration, the locked limits, the pending list |
| `tests/`          | unit tests, their cases and the planted faults       |
| `doc/`            | design review table and failure log                  |
