# MIRGA

MIRGA is a wideband variable-gain low-noise front end on SKY130 for a
cognitive-radio receiver. It takes 0.3 to 2 GHz from a 50 ohm antenna port
and drives the next stage's 100 ohm input with a voltage gain of 12 dB in
the high range and 3 dB in the low range. A 4-bit code trims each range at
27 C. The supply is 1.71 to 1.89 V and the temperature -40 to 85 C.

The LNA is an nfet_01v8 cascode common-source stage with a res_high_po
load. Resistive shunt feedback from drain to gate, a gate coil and a source
degeneration coil give a broadband input match without a matching
resistor, as in the input-match analysis of *Design of 0.13-um CMOS Low
Noise Amplifier with Enhanced Input Matching Performance and Flat Gain for
Cognitive Radio Application* (section 3.3.2). M1 is 840 um at about 11 mA,
and a PMOS bleed carries about half of that current past RL, so that RL
can be larger at the same drop. The trim acts on two binary res_high_po
arrays on the same four bits: one in the feedback path between two MIM DC
blocks, and one that shunts the AC-coupled drain to a bypassed node held
at vcm, so that each code step lowers the gain while the input stays
matched. The trim and range lines are filtered inside the core. The range
switch adds a low-gain resistor and a drain shunt, turns off M1b through
its cascode and the bleed through its gate, and halves the width of the
bias replica. A source follower drives the load. The core (LNA, trim
arrays and buffer) is drawn by a gdstk script and signed off from its
extraction, and the bias block and the coils stay schematics.

## 1 Block diagram

```
             +------------------------- mirga_core -------------------------+
rf_in - Lg --+- in - Cin -+- gate - M1a/M1b - M2a/M2b -+- drain - Cc - Mf --+- Cout - rf_out
             |            |           |                |   |           |    |
             |            |          src          RL, bleed to vdd     Ms   |
             |            +-- Cfg --[ feedback array || Rlow ]-- Cfd --+    |
             |            |                       [ shunt array ]-- Cfd     |
             |           Rgb                           |                    |
             +------------|----------|---------------- shunt (vcm) ---------+
                        vgate       src - Ls - vss
iref - mirga_bias - vgate, vcas, vcm, vfollow, vsink, vbleed
```

## 2 Results

The table below gives each row of the specification and the project's own
rows, as the whole `signoff run signoff/mirga.toml` reported them with the
core extracted by Magic (capacitance only) and the bias block as a
schematic with estimated wire loads. signoff's own tables label these rows
"on the schematic", because the bias is one. Each run's cells.spice names
the core netlist "extracted by Magic", which was read for the sparam,
noise, tran, trim and model runs. The rows marked (model) come from the
model, fitted at each point from runs of the same extracted core, and
every other row from the transistors. Worst is over every corner, supply
and temperature point that the row names, and the mismatch samples run at
tt.

| Row | Limit | Worst | Where | Spread over the points | Status |
|---|---|---|---|---|---|
| gain_high_trimmed | 11 to 13 dB | 11.28 dB | ss, -40 C, 1.71 V | 11.28 to 12.37 dB | met |
| gain_high_trimmed_mismatch | 11 to 13 dB | 11.46 dB | tt, -40 C, 1.71 V, sample 6 | 11.46 to 12.48 dB | met |
| step_trimmed | 8.5 to 9.5 dB | 9.30 dB | ff, 85 C, 1.89 V | 8.93 to 9.30 dB | met |
| step_trimmed_mismatch | 8.5 to 9.5 dB | 8.85 dB | tt, -40 C, 1.71 V, sample 7 | 8.85 to 9.01 dB | met |
| trim_cover_high | at least 0 dB | 0.40 dB | ff, 27 C, 1.8 V | 0.40 to 1.84 dB | met |
| trim_cover_low | at least 0 dB | 0.18 dB | ff, 27 C, 1.8 V | 0.18 to 1.71 dB | met |
| gain_high_pretrim (reported) | none | | | 9.18 to 12.89 dB | reported |
| flatness_high | at most 1.5 dB | 1.41 dB | ss, 85 C, 1.89 V | 0.54 to 1.41 dB | met |
| s11_high | at most -8 dB | -9.92 dB | ss, 85 C, 1.71 V | -11.86 to -9.92 dB | met |
| s11_low | at most -8 dB | -9.97 dB | ff, 85 C, 1.71 V | -13.11 to -9.97 dB | met |
| s11_high_stretch | at most -10 dB | -9.92 dB | ss, 85 C, 1.71 V | | missed (stretch) |
| s11_low_stretch | at most -10 dB | -9.97 dB | ff, 85 C, 1.71 V | | missed (stretch) |
| nf_high | at most 5 dB | 4.73 dB | ff, 85 C, 1.71 V | 3.06 to 4.73 dB | met |
| nf_high_stretch | at most 4 dB | 4.73 dB | ff, 85 C, 1.71 V | | missed (stretch) |
| stability_k | at least 1 | 8.03 | ss, 85 C, 1.89 V | 8.03 to 14.20 | met |
| function_typical | at most 1 dB | 0.62 dB | tt | | met |
| function | at most 3 dB | 2.83 dB | ff, -40 C, 1.71 V | 0.21 to 2.83 dB | met |
| power_high | at most 38 mW | 32.7 mW | tt | | met |
| iip3_low (model) | at least -5 dBm | -1.99 dBm | ss, 85 C, 1.71 V | -1.99 to 4.25 dBm | met |
| model_agreement (model) | at most 0.3 dB | 0.021 dB | ff, 85 C, 1.71 V | 0.009 to 0.021 dB | met |
| s11_trimmed (project) | at most -8 dB | -10.38 dB | ss, 85 C, 1.71 V | -11.33 to -10.38 dB | met |
| flatness_trimmed (project) | at most 1.5 dB | 1.24 dB | ss, 85 C, 1.89 V | 0.92 to 1.24 dB | met |
| nf_trimmed (project) | at most 5 dB | 4.24 dB | ff, 85 C, 1.71 V | 2.93 to 4.24 dB | met |
| resistor_noise (project) | 0.9 to 1.1 | 1.000 | tt | | met |
| settle_power_up (project) | at most 1 us | 1.88 us | ss, 85 C, 1.71 V | 1.04 to 1.88 us | pending |
| settle_range (project) | at most 1 us | 1.08 us | ss, 85 C, 1.89 V | 0.39 to 1.08 us | pending |
| control_s11 (project) | at most -8 dB | -9.92 dB | ss, 85 C, 1.71 V | -11.80 to -9.92 dB | met |
| control_gain_shift (project) | at most 0.1 dB | 0.0001 dB | ff, 85 C, 1.89 V | 0.00006 to 0.0001 dB | met |

The control rows drive the control pins through 2 kohm, as a host's logic
would, and the settling rows time the drain into a 5 mV band around each
range's operating point.

The run ends SIGNOFF OPEN while every miss stands in `signoff/pending`,
which also lists the junction that extraction leaves out. The datasheet,
doc/datasheet.rst, gives every row with its typical figure, the trim
procedure, the model and its agreement with the transistors, and the main
curves. The noise bench also prints the noise budget at 1 GHz in units of
F - 1. At ff, 85 C and 1.71 V it reads 1.44 in all: M1 0.57, the trim
arrays 0.33, follower and sink 0.20, the bleed 0.12, RL 0.05 and the rest
0.15.

The model (mirga/model.py) is the small-signal network of the front end
with the second- and third-order terms of M1 and the follower. The bench
`model` fits it at each point from the core's three-port S-parameters at
codes 0 and 15, a DC sweep of vgate, steps of vsink and the core's output
noise, all at the pins of the extracted core. Its high-range gain agrees
with the transistors within 0.021 dB at every code, and its low-range
IIP3 is -1.99 dBm at worst. The transistor two-tone sweep (`make
two-tone`) was not run again on the second design. The production trim
(mirga/trim.py) reads a network analyser's Touchstone file at 50 ohm,
renormalises it to 50 and 100 ohm, and picks each range's code from the
measurement at code 8 and the model's gain per code, with at most two
confirming measurements a range.

Two circuit faults are planted (tests/faults/). gate_coil_unit_slip types
Lg as 28 nH, and the run requires it to fail s11_high. trim_bus_order
crosses trim2 and trim3 in the top cell, which the model's fit at codes 0
and 15 cannot see, and the run requires it to fail model_agreement.

The drawn core has its own configuration, signoff/core.toml, which ends
SIGNOFF PASS. It requires zero DRC errors in KLayout and Magic, an LVS
match in netgen (192 devices and 16 ports), and the locked row s11_high on
the extracted core. Its planted fault trim_unit_wrong_bit draws the west
pair of bit 1 on the bit 2 lines, and LVS must catch it.

This is the second design of MIRGA. The first design, a feedback trim by
Rf alone with M1 at 4.8 mA, missed nf_high at 5.87 dB, and its review,
the answers to it and the redraw are recorded in doc/design_review.rst
(sections 6 to 9), doc/attempts/ and doc/failures.md. The crossing,
large-signal, two-tone, package and well junction runs are make targets
outside CI, and their results are in doc/crossing.md, where the runs not
repeated on the second design say so.

## 3 Layout

The core is 543 x 279 um. The LNA takes the west side with its 47 MIM
units and the 840 um M1 row. East of it, across a routing channel, the trim
arrays sit on the south vss strap with their 32 MIM units, the buffer with
its 21 MIM units sits over them, and Cvcm beside them. A vss mesh joins
every ring and bypass plate to the core's vss pin. `make layout` prints
the resistance of the worst path, figured from the drawn metal, and
tests/test_ground.py holds it under 1 ohm (0.90 ohm, from a switch ring of
the LNA). The plot below was drawn by `make plots` from the GDS that `make
layout` writes.

![mirga_core layout](doc/layout.png)

## 4 Use

Two commands serve a fresh clone. Each installs the Python packages that
it needs (numpy, scipy, scikit-rf, gdstk, matplotlib, pytest) with pip.

| Command | What it does |
|---|---|
| `make sim` | draws the core and runs every bench at the typical corner with `signoff sim`, printing their table (build/sim/table.md) |
| `make layout` | draws the core into build/layout/mirga_core.gds (Magic draws the kit's devices) |
| `make plots` | redraws doc/layout.png from that GDS and the datasheet's curves in doc/plots/ from runs at ss, tt and ff |
| `make nominal-gains` | runs the model at tt, 1.8 V and 27 C and writes its gain per code to mirga/nominal_gains.csv, which the production trim reads |
| `make crossing` | runs the sparam, noise, tran and trim benches at the four crossed corners |
| `make large-signal` | runs the tran bench with a -20 dBm tone where the headroom is least |
| `make two-tone` | runs the low-range two-tone bench over input power, into compression, at tt and at the row ends |
| `make package` | runs the sparam and noise benches with 0.3 pF of pad at rf_in and 0.5 nH of bond in the source return, and bare, at two crossed points |
| `make well-junction` | runs the sparam bench with 0.1 pF of well junction on the follower source, and bare, at the same points |
| `make test` | runs the pytest tests, draws the core, and runs the whole `signoff run` of signoff/core.toml and signoff/mirga.toml, which is what CI runs |

The project needs these tools from the machine: ngspice, Magic, the SKY130
PDK under `$PDK_ROOT`, and `signoff`, the sign-off command that runs the
benches at every corner and holds each figure to the specification. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is on the pending list.

`.ci/run` checks for the tools, installs the Python packages, prints
`signoff/pending` and calls `make test`. On a clean clone on the 8-core
machine here, with an empty HOME, the last CI run printed 1128 s (18
minutes 48 seconds) for `make test`. Of that, the rows of
signoff/mirga.toml on the extracted core took 686 s and its two planted
faults 297 s. The Python packages were already installed, so pip had
nothing to fetch.

## 5 Files

The table below lists where each part lives.

| Path | Contents |
|---|---|
| spice/lna.spice | cascode LNA with the bleed, feedback DC blocks, Rlow, the range shunt, the range switch and the range line filter |
| spice/trim_array.spice | 4-bit binary feedback and drain-shunt res_high_po arrays with their switches, holds, shunt bypass and trim line filters |
| spice/buffer.spice | source follower, sink and MIM coupling |
| spice/core.spice | mirga_core, the drawn cell |
| spice/bias.spice | mirga_bias, the cascode mirror and bias levels, with estimated wire loads |
| spice/coils.spice | Lg and Ls as lumped coils with a Q of 8 at 1 GHz, with a fixed series resistance |
| spice/mirga.spice | the top cell, which the decks include, with its package parameters (0 by default) |
| layout/ | gdstk drawing of the core: lna.py, trim_array.py, buffer.py, their assembly core.py, shared shapes and rows, and the kit's devices through Magic |
| benches/ | sparam, noise, stability, control drive and tran decks, the core's own sparam deck, the large-signal, two-tone and well junction decks, and crossing.toml for the runs outside CI |
| mirga/ | the model (model.py, fitted from the core's port-level runs in blocks.py), S-parameter reduction, noise budget, two-tone intercept, Touchstone I/O, the production trim with the model's nominal gain per code (nominal_gains.csv, written by `make nominal-gains`), and the datasheet's plots |
| tests/ | pytest tests of the measurement code, their cases, and the planted faults |
| signoff/ | mirga.toml (every row, kind models), core.toml (the drawn core, kind analog), the locked limits and the pending list |
| doc/ | the datasheet (datasheet.rst) with its plots, the design review record, design failures, attempts, crossing and large-signal results, and the layout plot |
