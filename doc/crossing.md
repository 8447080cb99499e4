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

The figures below come from `make crossing`, run once on the extracted
second-design core with the bias schematic, without mismatch samples.

| Figure | ss, -40 C, 1.71 V | ff, 85 C, 1.71 V | ss, low R and C, 27 C, 1.8 V | ff, high R and C, 27 C, 1.8 V |
|---|---|---|---|---|
| Gain before trim, high range | 11.81 dB | 9.24 dB | 10.08 dB | 11.82 dB |
| Gain before trim, low range | 3.18 dB | 0.41 dB | 1.16 dB | 3.41 dB |
| flatness_high | 1.09 dB | 0.66 dB | 0.82 dB | 0.68 dB |
| s11_high | -10.00 dB | -11.03 dB | -12.74 dB | -10.83 dB |
| s11_low | -11.99 dB | -9.97 dB | -10.42 dB | -12.12 dB |
| nf_high | 3.12 dB | 4.73 dB | 4.09 dB | 3.50 dB |
| power_high (at the point) | 23.7 mW | 37.1 mW | 32.3 mW | 33.5 mW |
| function (tran) | 0.21 dB | 2.77 dB | 1.95 dB | 0.40 dB |
| settle_power_up | 1.80 us (pending) | 1.07 us (pending) | 1.09 us (pending) | 1.75 us (pending) |
| settle_range | 0.62 us | 0.42 us | 0.39 us | 0.63 us |
| Codes picked, high and low | 10 and 12 | 1 and 1 | 2 and 1 | 7 and 9 |
| gain_high_trimmed | 11.28 dB | 11.48 dB | 12.02 dB | 12.09 dB |
| step_trimmed | 8.97 dB | 9.25 dB | 9.03 dB | 8.90 dB |
| trim_cover_high | 1.29 dB | 0.40 dB | 0.70 dB | 1.95 dB |
| trim_cover_low | 0.56 dB | 0.18 dB | 0.26 dB | 1.14 dB |
| s11_trimmed | -10.40 dB | -10.89 dB | -10.72 dB | -10.66 dB |
| flatness_trimmed | 0.94 dB | 0.92 dB | 1.44 dB | 0.77 dB |
| nf_trimmed | 3.22 dB | 4.24 dB | 3.69 dB | 3.45 dB |

Every row holds at the four points except settle_power_up, which misses
everywhere as in CI and stands in signoff/pending. The tightest figures
are the low-range cover at ff (0.18 dB) and with low R and C (0.26 dB),
and the flatness at the picked code with low R and C (1.44 dB). The power
row is judged at tt, 1.8 V and 27 C only, and the 37.1 mW at ff, 85 C and
1.71 V is given for the record.

## 2 Large-signal run

The runs of this section were made on the first design and were not
repeated on the second design.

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

The runs of this section were made on the first design and were not
repeated on the second design.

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

Every row of the specification is judged with Ls (0.45 nH) as the whole
source return and no pad at rf_in. The top cell has two parameters for a
package, both 0 by default: pad_capacitance, a capacitor from rf_in to
vss, and src_bond_inductance, a lossless coil between Ls and vss. The
package run sets 0.3 pF of pad and 0.5 nH of bond, and runs the sparam and
noise benches bare and with the package at the two crossed CI points. It
uses code 8 and the codes that the trim bench picked for the corner at
27 C and 1.8 V (ss: 10 high and 12 low, ff: 1 high and 1 low). The
high-range figures at the picked code come from the run at the high code,
and the low-range figures from the run at the low code.

The figures below come from `make package`, run once on the extracted
second-design core with the bias schematic, without mismatch samples. Gain
is taken from the pin rf_in, so the pad does not enter it.

| Figure | Point | Code 8, bare | Code 8, package | Picked code, bare | Picked code, package |
|---|---|---|---|---|---|
| High-range gain at 1 GHz | ss, -40 C, 1.71 V | 11.81 dB | 10.04 dB | 11.28 dB (code 10) | 9.49 dB |
| High-range gain at 1 GHz | ff, 85 C, 1.71 V | 9.24 dB | 7.70 dB | 11.48 dB (code 1) | 10.05 dB |
| Flatness, high range | ss, -40 C, 1.71 V | 1.09 dB | 2.80 dB | 0.94 dB (code 10) | 2.67 dB |
| Flatness, high range | ff, 85 C, 1.71 V | 0.66 dB | 1.78 dB | 0.92 dB (code 1) | 2.29 dB |
| S11, high range | ss, -40 C, 1.71 V | -10.00 dB | -5.43 dB | -10.40 dB (code 10) | -5.67 dB |
| S11, high range | ff, 85 C, 1.71 V | -11.03 dB | -7.15 dB | -11.15 dB (code 1) | -6.06 dB |
| S11, low range | ss, -40 C, 1.71 V | -11.99 dB | -12.09 dB | -11.15 dB (code 12) | -12.32 dB |
| S11, low range | ff, 85 C, 1.71 V | -9.97 dB | -10.08 dB | -10.89 dB (code 1) | -11.06 dB |
| NF, high range | ss, -40 C, 1.71 V | 3.12 dB | 3.79 dB | 3.22 dB (code 10) | 3.91 dB |
| NF, high range | ff, 85 C, 1.71 V | 4.73 dB | 5.48 dB | 4.24 dB (code 1) | 4.90 dB |

The package breaks the high range. S11 reaches -5.43 dB at ss and code 8,
the gain falls by 1.4 to 1.8 dB, the flatness rises to 2.8 dB and the
noise figure rises by 0.7 dB, to 5.48 dB at ff and code 8. The same run
on the first design cost about 0.4 dB of gain, and the cause of the larger
loss here was not analysed. The low range keeps its match. A package with a bond
of this size needs Ls reduced by the bond inductance and the pad taken into
the input match, which was not tried. The datasheet states the bonding and
pad that the rows hold with, and the run gives no row of the
specification.

## 5 Well junction

Magic does not extract the junction between the follower's p-well, which
is tied to the follower source, and its deep n-well, which is tied to vdd.
The well junction bench (benches/well_junction.sp) is the sparam bench
with a fixed capacitance from the extracted follower source to vdd. Its
default of 0.1 pF is close to the kit's pw2dn junction of the first
design's drawn well at zero bias (91 fF at tt and 106 fF at ss). The
second design's follower is three times as wide, so its junction is likely
larger. Its drawn well was not measured, and the run was not repeated with
a larger value.

The figures below come from `make well-junction`, run once on the extracted
second-design core with the bias schematic, at the points where flatness
and gain are worst, at code 8 and at the picked high-range code. Each pair
is the run with 0 pF and with 0.1 pF.

| Figure | ss, -40 C, 1.71 V, code 8 | ss, code 10 | ff, 85 C, 1.71 V, code 8 | ff, code 1 |
|---|---|---|---|---|
| High-range gain at 1 GHz | 11.813 / 11.811 dB | 11.277 / 11.275 dB | 9.237 / 9.235 dB | 11.478 / 11.477 dB |
| Flatness, high range | 1.090 / 1.091 dB | 0.937 / 0.939 dB | 0.663 / 0.654 dB | 0.918 / 0.919 dB |
| S11, high range | -9.995 / -9.980 dB | -10.401 / -10.389 dB | -11.032 / -11.032 dB | -11.149 / -11.138 dB |
| S11, low range | -11.989 / -12.002 dB | -11.587 / -11.600 dB | -9.972 / -9.972 dB | -10.890 / -10.890 dB |

The junction moves the gain by 0.002 dB at most, the flatness by 0.009 dB
and S11 by 0.016 dB, because 0.1 pF is about 800 ohm at 2 GHz on a node
that the follower drives at a few ohms. Leaving it out of the extraction
does not change any row at 0.1 pF.
