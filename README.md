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
Cognitive Radio Application* (section 3.3.2). The feedback resistor is a
binary res_high_po trim array between two MIM DC blocks. The range switch
adds a low-gain resistor in parallel, turns off M1b through its cascode and
switches the bias mirror ratio. A source follower drives the load.

## 1 Block diagram

```
             +------------------------- mirga_core -------------------------+
rf_in - Lg --+- in - Cin -+- gate - M1a/M1b - M2a/M2b -+- drain - Cc - Mf --+- Cout - rf_out
             |            |           |                |               |    |
             |            |          src              RL to vdd        Ms   |
             |            +-- Cfg --[ trim array || Rlow ]-- Cfd ------+    |
             |            |                                                 |
             |           Rgb                                                |
             +------------|----------|--------------------------------------+
                        vgate       src - Ls - vss
iref - mirga_bias - vgate, vcas, vcm, vfollow, vsink
```

## 2 Results

The table below gives each row of the specification and the project's own
rows, as the whole `signoff run signoff/mirga.toml` reported them on the
schematic, with junction areas, estimated wire loads and an estimated
bottom plate of 17 fF for every 30 x 30 um MIM unit. No layout is
extracted yet, and no figure comes from a model. Worst is over every
corner, supply and temperature point that the row names, and mismatch
samples are run at tt.

| Row | Limit | Worst | Where | Spread over the points | Status |
|---|---|---|---|---|---|
| gain_high_trimmed | 11 to 13 dB | 11.06 dB | ss, -40 C, 1.71 V | 11.06 to 12.60 dB | met |
| gain_high_trimmed_mismatch | 11 to 13 dB | 11.24 dB | tt, -40 C, 1.71 V, sample 1 | 11.24 to 12.59 dB | met |
| step_trimmed | 8.5 to 9.5 dB | 9.53 dB | ff, 85 C, 1.89 V | 8.73 to 9.53 dB | pending |
| step_trimmed_mismatch | 8.5 to 9.5 dB | 8.32 dB | tt, -40 C, 1.89 V, sample 5 | 8.32 to 9.24 dB | pending |
| trim_cover_high | at least 0 dB | 0.66 dB | ss, 27 C, 1.8 V | 0.66 to 1.99 dB | met |
| trim_cover_low | at least 0 dB | 0.28 dB | ss, 27 C, 1.8 V | 0.28 to 1.94 dB | met |
| gain_high_pretrim (reported) | none | | | 9.50 to 13.87 dB | reported |
| flatness_high | at most 1.5 dB | 1.19 dB | ff, 85 C, 1.71 V | 0.42 to 1.19 dB | met |
| s11_high | at most -8 dB | -11.74 dB | ss, -40 C, 1.71 V | -14.79 to -11.74 dB | met |
| s11_low | at most -8 dB | -8.66 dB | ss, 85 C, 1.71 V | -9.97 to -8.66 dB | met |
| s11_high_stretch | at most -10 dB | -11.74 dB | ss, -40 C, 1.71 V | | met |
| s11_low_stretch | at most -10 dB | -8.66 dB | ss, 85 C, 1.71 V | | missed (stretch) |
| nf_high | at most 5 dB | 5.85 dB | ff, 85 C, 1.71 V | 3.81 to 5.85 dB | pending |
| nf_high_stretch | at most 4 dB | 5.85 dB | ff, 85 C, 1.71 V | | missed (stretch) |
| stability_k | at least 1 | 6.81 | ss, 85 C, 1.89 V | 6.81 to 12.43 | met |
| function_typical | at most 1 dB | 0.60 dB | tt | | met |
| function | at most 3 dB | 2.51 dB | ff, 85 C, 1.71 V | 0.51 to 2.51 dB | met |
| power_high | at most 38 mW | 20.4 mW | tt | | met |
| iip3_low | at least -5 dBm | | | | pending, no model yet |
| model_agreement | at most 0.3 dB | | | | pending, no model yet |
| s11_trimmed (project) | at most -8 dB | -6.25 dB | ff, 85 C, 1.71 V | -10.01 to -6.25 dB | pending |
| resistor_noise (project) | 0.9 to 1.1 | 1.000 | tt | | met |
| settle_power_up (project) | at most 1 us | 1.33 us | ss, -40 C, 1.71 V | 0.87 to 1.33 us | pending |
| settle_range (project) | at most 1 us | 0.98 us | ss, 85 C, 1.71 V | 0.57 to 0.98 us | met |

The run ends SIGNOFF OPEN while every miss stands in `signoff/pending`,
which also lists the parts not built yet: the model, the drawn core, the
layout fault, the two-tone sweep and the datasheet. The crossing run and
the large-signal run are make targets outside CI, and their results are in
doc/crossing.md. The noise bench also prints the noise budget at 1 GHz in
units of F - 1. At ff, 85 C and 1.71 V it reads 2.49 in all: M1 1.38, the
trim array 0.49, follower and sink 0.33, RL 0.12 and the rest 0.15. The
planted fault gate_coil_unit_slip (tests/faults/) types Lg as 21 nH, and
the run requires it to fail s11_high.

The trim array and the buffer are drawn (`make layout`). Each passed
signoff's drc, lvs and pex alone, in a scratch configuration of kind analog
that is not part of CI. The LNA, the core assembly and its extraction are
not done.

A change that closes nf_high, step_trimmed and s11_trimmed in scratch runs
(twice the M1 current and a drain shunt on the trim bits) is described in
doc/attempts/ and reviewed in doc/design_review.rst, section 5. It is not
built, because the review found six cases that it must answer first.

## 3 Use

Two commands serve a fresh clone. Each installs the Python packages that
it needs (numpy, scipy, scikit-rf, gdstk, matplotlib, pytest) with pip.

| Command | What it does |
|---|---|
| `make sim` | runs every bench at the typical corner with `signoff sim` and prints their table (build/sim/table.md) |
| `make layout` | draws the trim array and the buffer into build/layout/ (needs Magic) |
| `make crossing` | runs the sparam, noise, tran and trim benches at the four crossed corners |
| `make large-signal` | runs the tran bench with a -20 dBm tone where the headroom is least |
| `make test` | runs the pytest tests of the measurement code and the whole `signoff run signoff/mirga.toml`, which is what CI runs |

The project needs these tools from the machine: ngspice, the SKY130 PDK
under `$PDK_ROOT`, and `signoff`, the sign-off command that runs the
benches at every corner and holds each figure to the specification. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is on the pending list.

`.ci/run` checks for the tools, installs the Python packages, prints
`signoff/pending` and calls `make test`. On a clean clone on the 8-core
machine here, with an empty HOME, the last CI run took 1 minute 40 seconds,
of which `make test` took 98 seconds. The Python packages were already
installed, so pip had nothing to fetch.

## 4 Files

The table below lists where each part lives.

| Path | Contents |
|---|---|
| spice/lna.spice | cascode LNA with feedback DC blocks, Rlow and the range switch |
| spice/trim_array.spice | 4-bit binary res_high_po array with its switches and hold resistors |
| spice/buffer.spice | source follower, sink and MIM coupling |
| spice/core.spice | mirga_core, the cell to be drawn |
| spice/bias.spice | mirga_bias, the cascode mirror and bias levels |
| spice/coils.spice | Lg and Ls as lumped coils with a Q of 8 |
| spice/mirga.spice | the top cell, which the decks include |
| benches/ | sparam, noise, stability and tran decks, and the fixture of the AC decks |
| mirga/ | S-parameter reduction, noise budget, Touchstone I/O and the production trim |
| layout/ | gdstk drawing of the trim array and the buffer, each checked alone, and the kit's device cells through Magic |
| tests/ | pytest tests of the measurement code, their cases, and the planted faults |
| signoff/ | mirga.toml, the locked limits and the pending list |
| doc/ | design review record, design failures and attempts |
