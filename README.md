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
schematic (junction areas and estimated wire loads, no layout yet). Worst
is over every corner, supply and temperature point that the row names, and
tt is the range at the typical corner. No figure comes from a model yet.

| Row | Limit | Worst | Where | At tt | Status |
|---|---|---|---|---|---|
| gain_high_trimmed | 11 to 13 dB | 11.02 dB | ss, -40 C, 1.71 V | 11.25 to 12.44 dB | met |
| gain_high_trimmed_mismatch | 11 to 13 dB | 11.10 dB | tt, -40 C, 1.71 V | same | met |
| step_trimmed | 8.5 to 9.5 dB | 9.75 dB | ff, 85 C, 1.89 V | 8.54 to 9.18 dB | pending |
| step_trimmed_mismatch | 8.5 to 9.5 dB | 8.36 dB | tt, -40 C, 1.71 V | same | pending |
| trim_cover_high | at least 0 dB | 0.31 dB | ss, 27 C, 1.8 V | 1.75 dB | met |
| trim_cover_low | at least 0 dB | 0.76 dB | ss, 27 C, 1.8 V | 1.84 dB | met |
| gain_high_pretrim (reported) | none | 9.41 to 14.10 dB | ff and ss | 11.56 to 12.73 dB | reported |
| flatness_high | at most 1.5 dB | 1.20 dB | ss, 85 C, 1.89 V | 0.86 dB | met |
| s11_high | at most -8 dB | -11.98 dB | ff, -40 C, 1.71 V | -14.14 dB | met |
| s11_low | at most -8 dB | -9.09 dB | ff, 85 C, 1.71 V | -10.76 dB | met |
| s11_high_stretch | at most -10 dB | -11.98 dB | ff, -40 C, 1.71 V | -14.14 dB | met |
| s11_low_stretch | at most -10 dB | -9.09 dB | ff, 85 C, 1.71 V | -10.76 dB | missed (stretch) |
| nf_high | at most 5 dB | 5.68 dB | ff, 85 C, 1.71 V | 4.76 dB | pending |
| nf_high_stretch | at most 4 dB | 5.68 dB | ff, 85 C, 1.71 V | 4.76 dB | missed (stretch) |
| stability_k | at least 1 | 5.87 | ss, 85 C | 7.00 | met |
| function_typical | at most 1 dB | 0.23 dB | tt | 0.23 dB | met |
| function | at most 3 dB | 2.71 dB | ff, 85 C, 1.71 V | 0.72 dB | met |
| power_high | at most 38 mW | 20.5 mW | tt | 20.5 mW | met |
| iip3_low | at least -5 dBm | | | | pending, no model yet |
| model_agreement | at most 0.3 dB | | | | pending, no model yet |
| s11_trimmed (project) | at most -8 dB | -6.63 dB | ff, 85 C, 1.71 V | -10.82 dB | pending |
| settle_power_up (project) | at most 1 us | 1.33 us | ss, -40 C, 1.71 V | 1.17 us | pending |
| settle_range (project) | at most 1 us | 0.99 us | ss, 85 C | 0.81 us | met |

The run ends SIGNOFF OPEN while every miss stands in `signoff/pending`,
which also lists the parts not built yet: the model, the drawn core, the
planted faults, the crossing run, the two-tone sweep, the large-signal
runs and the datasheet. The trim bench was also run once with
`--check-seed` on mismatch sample 3 at tt, -40 C, 1.71 V. Its hold run at
27 C and 1.8 V gave exactly the trim run's gains (`seed_repeat_db = 0`), so
one seed gives one mismatch draw in both of its ngspice runs.

## 3 Use

Two commands serve a fresh clone. Each installs the Python packages that
it needs (numpy, scipy, scikit-rf, gdstk, matplotlib, pytest) with pip.

| Command | What it does |
|---|---|
| `make sim` | runs every bench at the typical corner with `signoff sim` and prints their table (build/sim/table.md) |
| `make test` | runs the pytest tests of the measurement code and the whole `signoff run signoff/mirga.toml`, which is what CI runs |

The project needs these tools from the machine: ngspice, the SKY130 PDK
under `$PDK_ROOT`, and `signoff`, the sign-off command that runs the
benches at every corner and holds each figure to the specification. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is on the pending list.

`.ci/run` checks for the tools, installs the Python packages, prints
`signoff/pending` and calls `make test`. On a clean clone on the 8-core
machine here, with an empty HOME, the last CI run took 1 minute 40 seconds,
of which the signoff run took 94 seconds (an earlier one took 2 minutes 7
seconds). The Python packages were already installed,
so pip had nothing to fetch.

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
| mirga/ | S-parameter reduction, Touchstone I/O and the production trim |
| signoff/ | mirga.toml, the locked limits and the pending list |
| doc/ | design review record, design failures and attempts |
