# MIRGA crossed corners and large signals

## 1 Crossing run

The crossing run puts each block's shortest bench at the corners that the
specification's ranges allow but CI does not pair: slow transistors cold at
the low supply, fast transistors hot at the low supply, and the passives
against the transistors (ss with low R and C, ff with high R and C, at 27 C
and 1.8 V). The core is judged by the sparam and noise benches, the bias by
the tran bench, and the trim by the trim bench, which always trims at 27 C
and 1.8 V and then holds the codes at the point. The first two points reuse
the CI corners ss and ff, and the other two are the corners of
benches/crossing.toml.

The figures below come from `make crossing`, run once on the extracted core
with the bias schematic, without mismatch samples. A row that misses here
is one that also misses in CI and stands in signoff/pending.

| Figure | ss, -40 C, 1.71 V | ff, 85 C, 1.71 V | ss, low R and C, 27 C, 1.8 V | ff, high R and C, 27 C, 1.8 V |
|---|---|---|---|---|
| Gain before trim, high range | 11.91 dB | 9.25 dB | 10.30 dB | 11.82 dB |
| Gain before trim, low range | 3.34 dB | 0.65 dB | 1.26 dB | 3.86 dB |
| flatness_high | 0.98 dB | 1.22 dB | 0.75 dB | 1.04 dB |
| s11_high | -11.82 dB | -12.84 dB | -13.84 dB | -12.51 dB |
| s11_low | -8.96 dB | -9.58 dB | -9.95 dB | -9.64 dB |
| nf_high | 4.01 dB | 5.87 dB (pending) | 5.12 dB (pending) | 4.50 dB |
| function (tran) | 0.32 dB | 2.76 dB | 1.75 dB | 0.86 dB |
| settle_power_up | 1.41 us (pending) | 0.93 us | 0.94 us | 1.29 us (pending) |
| settle_range | 0.78 us | 0.54 us | 0.50 us | 0.84 us |
| Codes picked, high and low | 10 and 12 | 3 and 4 | 4 and 3 | 7 and 11 |
| gain_high_trimmed | 11.30 dB | 11.08 dB | 11.83 dB | 12.13 dB |
| step_trimmed | 9.04 dB | 9.10 dB | 8.90 dB | 9.07 dB |
| trim_cover_high | 1.30 dB | 1.15 dB | 1.60 dB | 2.16 dB |
| trim_cover_low | 0.67 dB | 1.27 dB | 1.17 dB | 1.10 dB |
| s11_trimmed | -9.35 dB | -7.70 dB (pending) | -8.95 dB | -9.98 dB |

The two settling rows were run again at the four points after the tran
bench began to time the drain against its operating point in each range
(`signoff sim` of the tran bench at each point, as `make crossing` runs
it). The other tran figures stayed the same to the last digit shown.

The trim rows above came from the first trim bench, which picked each
code from a sweep of all 16 codes. The trim bench was run again at the four
points after the trim became the network-analyser procedure (the code-8
measurement, the model's gain per code and at most two confirming
measurements a range). It picked the same codes, with 2 or 3 measurements a
range, and gave the same figures to the last digit shown.

The trim covers both ranges at all four points, with 0.67 dB or more. The
crossings spread the gain before trim less than the CI corners do (10.30
to 11.82 dB against 9.25 to 11.91 dB in the high range), because the
resistor sheet sets most of the gain. S11 at the picked codes misses only
at ff, 85 C, 1.71 V, which the pending row s11_trimmed holds, and the
power-up settling misses at ff with high R and C (1.29 us) as at ss, which
the pending row settle_power_up holds. The nf_high miss at ss with low R
and C (5.12 dB) comes from the low gain there before trim.

An earlier crossing run on the schematic with estimated loads, before the
range bias and the coils were changed, put the low-range target 0.08 dB
inside code 15 at ff with high R and C. The halved range ratio lowered the
low-range gain there, and the cover is now 1.10 dB.

## 2 Large-signal run

The large-signal run is the tran bench with a -20 dBm tone in both
windows, at the points where the headroom is least, and at tt for
reference. It prints the least drain-source voltage of each input and
cascode device over each window. The figures below come from
`make large-signal`, run once on the extracted core with the bias
schematic.

| Figure | ss, 85 C, 1.71 V | ff, high R and C, 85 C, 1.71 V | tt, 27 C, 1.8 V |
|---|---|---|---|
| Gain at -20 dBm, high range | 12.77 dB | 10.90 dB | 11.50 dB |
| Gain at -20 dBm, low range | 4.47 dB | 3.08 dB | 3.01 dB |
| Least drain, high range | 0.54 V | 0.56 V | 0.90 V |
| Least M1a and M1b Vds, high range | 0.24 and 0.19 V | 0.26 and 0.21 V | 0.20 and 0.16 V |
| Least M2a and M2b Vds, high range | 0.30 and 0.35 V | 0.30 and 0.35 V | 0.70 and 0.74 V |
| Least drain, low range | 1.07 V | 1.06 V | 1.31 V |
| Least M1a Vds, low range | 0.26 V | 0.31 V | 0.22 V |
| Least M2a Vds, low range | 0.81 V | 0.75 V | 1.09 V |

At ss, 85 C and 1.71 V the drain swings down to 0.54 V in the high range,
which leaves the cascodes 0.30 V, near the edge of saturation. M1 sits at
0.16 to 0.31 V of Vds at every point, because vcas holds its drain near
0.2 V by design. These runs give no row of the specification.

## 3 Two-tone run

The two-tone run drives the low range at code 8 with two tones of equal
available power at 1.00 and 1.01 GHz from the 50 ohm source. The
fundamental and the worse third-order product (0.99 or 1.02 GHz) are taken
at the 100 ohm load from an FFT of three periods of the spacing, after the
operating point. Every power is that of one tone, and the gain here is the
power of one fundamental at the load over its available power, which is
not the voltage gain of the other sections.

Each point is swept over -35, -30, -25, -20, -17, -15, -13, -11, -9 and
-7 dBm a tone, at tt, 27 C and 1.8 V and at every row end (ss and ff at
1.71 and 1.89 V and -40 and 85 C). The figures below come from
`make two-tone`, run once over the whole sweep at all nine points (90 runs,
three at a time, in 55 minutes) on the extracted core with the bias
schematic. The target writes them to build/crossing/two_tone.csv.

IIP3 is extrapolated from lines of slope 1 and 3 through the levels -35,
-30 and -25 dBm, where IM3 rises 3.00 to 3.02 dB/dB at every point. The
input compression point is the tone power at which the gain of each
fundamental, with both tones on, has fallen 1 dB below its value at
-35 dBm, interpolated linearly between levels, and the output point is the
fundamental's power there. No single-tone compression run was made.

The table below gives the figures of each point.

| Point | Gain at -35 dBm | IIP3 | Input 1 dB compression | Output 1 dB compression |
|---|---|---|---|---|
| tt, 27 C, 1.8 V | 0.54 dB | -1.14 dBm | -14.67 dBm | -15.14 dBm |
| ss, -40 C, 1.71 V | 1.05 dB | -3.39 dBm | -16.69 dBm | -16.64 dBm |
| ss, -40 C, 1.89 V | 1.26 dB | -3.01 dBm | -16.29 dBm | -16.03 dBm |
| ss, 85 C, 1.71 V | 2.30 dB | -0.72 dBm | -14.38 dBm | -13.08 dBm |
| ss, 85 C, 1.89 V | 2.49 dB | -0.34 dBm | -13.95 dBm | -12.46 dBm |
| ff, -40 C, 1.71 V | -2.25 dB | -0.31 dBm | -13.41 dBm | -16.66 dBm |
| ff, -40 C, 1.89 V | -1.90 dB | -0.02 dBm | -12.90 dBm | -15.80 dBm |
| ff, 85 C, 1.71 V | -1.94 dB | 1.51 dBm | -12.75 dBm | -15.69 dBm |
| ff, 85 C, 1.89 V | -1.59 dB | 1.97 dBm | -12.23 dBm | -14.82 dBm |

The sweep at tt, 27 C and 1.8 V gives the levels below, where the last
column is the intercept of each level alone.

| Tone power | Output fundamental | Output IM3 | IIP3 of the level |
|---|---|---|---|
| -35 dBm | -34.46 dBm | -102.24 dBm | -1.11 dBm |
| -30 dBm | -29.48 dBm | -87.23 dBm | -1.13 dBm |
| -25 dBm | -24.54 dBm | -72.20 dBm | -1.17 dBm |
| -20 dBm | -19.73 dBm | -57.17 dBm | -1.28 dBm |
| -17 dBm | -17.02 dBm | -48.21 dBm | -1.41 dBm |
| -15 dBm | -15.37 dBm | -42.42 dBm | -1.48 dBm |
| -13 dBm | -13.93 dBm | -37.01 dBm | -1.46 dBm |
| -11 dBm | -12.74 dBm | -32.24 dBm | -1.25 dBm |
| -9 dBm | -11.85 dBm | -28.29 dBm | -0.78 dBm |
| -7 dBm | -11.25 dBm | -25.20 dBm | -0.03 dBm |

The worst point is ss at -40 C and 1.71 V, with an IIP3 of -3.39 dBm
against the -5 dBm of the specification, which judges it from the model.
It also compresses first, at -16.69 dBm a tone. Cold ss sets both figures
at either supply, and the higher supply moves each by about 0.4 dB. Past
compression the products grow more slowly than 3:1, so the intercept of a
single level rises again above -13 dBm at tt.

The plot below was drawn by `make plots` from that table. It shows the
sweep at tt and at the worst point, on the extracted core with the bias
schematic.

![Two-tone sweep at tt and at ss, -40 C, 1.71 V](plots/two_tone.png)

An earlier run of the same bench at -25 dBm a tone, on the schematic with
estimated loads and before the range bias went from four times the density
to twice, gave -2.17 dBm at ss, -40 C, 1.71 V and -0.44 dBm at tt.

## 4 Package run

Every row of the specification is judged with Ls (0.35 nH) as the whole
source return and no pad at rf_in. The top cell has two parameters for a
package, both 0 by default: pad_capacitance, a capacitor from rf_in to
vss, and src_bond_inductance, a lossless coil between Ls and vss. The
package run sets 0.3 pF of pad and 0.5 nH of bond, and runs the sparam and
noise benches bare and with the package at the two crossed CI points. It
uses code 8 and the codes that the trim bench picked for the corner at
27 C and 1.8 V (ss: 10 high and 12 low, ff: 3 high and 4 low). The
high-range figures at the picked code come from the run at the high code,
and the low-range figures from the run at the low code.

The figures below come from `make package`, run once on the extracted core
with the bias schematic, without mismatch samples. Gain is taken from the
pin rf_in, so the pad does not enter it.

| Figure | Point | Code 8, bare | Code 8, package | Picked code, bare | Picked code, package |
|---|---|---|---|---|---|
| High-range gain at 1 GHz | ss, -40 C, 1.71 V | 11.91 dB | 11.41 dB | 11.29 dB (code 10) | 10.78 dB |
| High-range gain at 1 GHz | ff, 85 C, 1.71 V | 9.25 dB | 8.85 dB | 11.08 dB (code 3) | 10.72 dB |
| Low-range gain at 1 GHz | ss, -40 C, 1.71 V | 3.34 dB | 3.35 dB | 2.25 dB (code 12) | 2.28 dB |
| Low-range gain at 1 GHz | ff, 85 C, 1.71 V | 0.65 dB | 0.73 dB | 1.98 dB (code 4) | 2.03 dB |
| Flatness, high range | ss, -40 C, 1.71 V | 0.98 dB | 1.18 dB | 0.84 dB (code 10) | 1.14 dB |
| Flatness, high range | ff, 85 C, 1.71 V | 1.22 dB | 0.52 dB | 2.00 dB (code 3) | 0.57 dB |
| S11, high range | ss, -40 C, 1.71 V | -11.82 dB | -6.69 dB | -14.58 dB (code 10) | -7.26 dB |
| S11, high range | ff, 85 C, 1.71 V | -12.84 dB | -9.43 dB | -7.71 dB (code 3) | -6.88 dB |
| S11, low range | ss, -40 C, 1.71 V | -8.96 dB | -8.94 dB | -9.35 dB (code 12) | -9.79 dB |
| S11, low range | ff, 85 C, 1.71 V | -9.58 dB | -9.74 dB | -8.90 dB (code 4) | -9.03 dB |
| NF, high range | ss, -40 C, 1.71 V | 4.01 dB | 3.88 dB | 4.30 dB (code 10) | 4.10 dB |
| NF, high range | ff, 85 C, 1.71 V | 5.87 dB | 5.73 dB | 4.79 dB (code 3) | 4.79 dB |

The package breaks the input match of the high range. S11 rises at the top
of the band and reaches -6.69 dB at 2 GHz at ss and code 8, against -11.82 dB
bare, and -7.26 dB and -6.88 dB at the picked codes, so s11_high and
s11_trimmed would both miss. The two parts add. At ss, -40 C, 1.71 V and
code 8 the pad alone gives -9.58 dB and the bond alone -8.25 dB in the
high range, and the pad alone brings the low range to -8.10 dB (one extra
run of the sparam bench with each part). The bond costs 0.35 to 0.51 dB of
high-range gain at 1 GHz, which the trim takes back only if it measures
the packaged part, as the production trim does. It also moves the
flatness, which improves at ff (2.00 dB bare at code 3, 0.57 dB with the
package) and worsens at ss (0.84 to 1.14 dB at code 10). The noise figure
falls by 0.2 dB at most, and the low-range S11 stays between -8.68 and
-9.79 dB with both parts.

A package with a bond of this size would need Ls reduced by about the
bond inductance and the pad taken into the input match, which was not
tried. The run gives no row of the specification.

## 5 Well junction

Magic does not extract the junction between the follower's p-well, which
is tied to the follower source, and its deep n-well, which is tied to vdd.
The well junction bench (benches/well_junction.sp) is the sparam bench
with a fixed capacitance from the extracted follower source to vdd. Its
default of 0.1 pF is close to the kit's pw2dn junction of the drawn well
at zero bias (a 22.0 x 8.2 um hole, 91 fF at tt and 106 fF at ss) and above
its value at the 1 V or so of reverse bias in operation (67 fF at tt).

The figures below come from `make well-junction`, run once on the extracted
core with the bias schematic, at the points where flatness and gain are
worst, at code 8 and at the picked high-range code. Each pair is the run
with 0 pF and with 0.1 pF.

| Figure | ss, -40 C, 1.71 V, code 8 | ss, code 10 | ff, 85 C, 1.71 V, code 8 | ff, code 3 |
|---|---|---|---|---|
| High-range gain at 1 GHz | 11.91 / 11.91 dB | 11.29 / 11.29 dB | 9.25 / 9.25 dB | 11.08 / 11.07 dB |
| Flatness, high range | 0.98 / 0.97 dB | 0.84 / 0.83 dB | 1.22 / 1.21 dB | 2.00 / 1.99 dB |
| S11, high range | -11.82 / -11.82 dB | -14.58 / -14.58 dB | -12.84 / -12.84 dB | -7.71 / -7.71 dB |
| S11, low range | -8.96 / -8.97 dB | -9.23 / -9.24 dB | -9.58 / -9.59 dB | -8.58 / -8.58 dB |

The junction moves the gain by 0.002 dB at most, the flatness by 0.015 dB
(it improves slightly), and S11 by 0.01 dB, because 0.1 pF is about 800 ohm
at 2 GHz on a node that the follower drives at about 17 ohm. Leaving it out
of the extraction does not change any row. Note that the flatness of the
high range at ff and code 3, the code picked there, is 2.00 dB, above the
1.5 dB that flatness_high holds at code 8.

