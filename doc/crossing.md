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

The figures below come from `make crossing`, run once on the schematic with
MIM plate estimates, without mismatch samples. Every figure is a schematic
figure. A row that misses here is one that also misses in CI and stands in
signoff/pending.

| Figure | ss, -40 C, 1.71 V | ff, 85 C, 1.71 V | ss, low R and C, 27 C, 1.8 V | ff, high R and C, 27 C, 1.8 V |
|---|---|---|---|---|
| Gain before trim, high range | 12.57 dB | 9.50 dB | 10.79 dB | 12.25 dB |
| Gain before trim, low range | 4.01 dB | 0.78 dB | 0.87 dB | 4.80 dB |
| flatness_high | 0.63 dB | 1.19 dB | 0.63 dB | 0.90 dB |
| s11_high | -11.74 dB | -12.16 dB | -12.91 dB | -11.80 dB |
| s11_low | -8.73 dB | -8.75 dB | -8.76 dB | -9.49 dB |
| nf_high | 3.90 dB | 5.85 dB (pending) | 5.05 dB (pending) | 4.44 dB |
| function (tran) | 1.00 dB | 2.51 dB | 2.14 dB | 1.80 dB |
| settle_power_up | 1.33 us (pending) | 0.90 us | 0.90 us | 1.28 us (pending) |
| settle_range | 0.90 us | 0.65 us | 0.61 us | 0.94 us |
| Codes picked, high and low | 13 and 14 | 3 and 5 | 5 and 3 | 9 and 15 |
| gain_high_trimmed | 11.06 dB | 11.31 dB | 11.89 dB | 11.94 dB |
| step_trimmed | 8.80 dB | 9.48 dB | 9.19 dB | 9.08 dB |
| trim_cover_high | 0.66 dB | 1.43 dB | 2.03 dB | 1.75 dB |
| trim_cover_low | 0.28 dB | 1.94 dB | 0.99 dB | 0.08 dB |
| s11_trimmed | -8.95 dB | -6.25 dB (pending) | -7.76 dB (pending) | -9.54 dB |

The trim covers both ranges at all four points. Note that the low range
spreads more at the crossings than at the CI corners (0.87 to 4.80 dB
against 0.78 to 4.01 dB before trim), because its gain rests more on the
transistors than the high range's does. At ff with high R and C the
low-range target sits 0.08 dB inside code 15, the end of the trim. That
case is kept in this table, and the drain shunt of the reviewed change
widens the low-range span (doc/design_review.rst, case D4). S11 at the
picked codes misses at ss with low R and C (-7.76 dB, low range, code 3)
as it does at ff, 85 C, which the pending row s11_trimmed already holds.
The power-up settling misses at ff with high R and C (1.28 us), which the
pending row settle_power_up already holds.

## 2 Large-signal run

The large-signal run is the tran bench with a -20 dBm tone in both
windows, at the points where the headroom is least, and at tt for
reference. It prints the least drain-source voltage of each input and
cascode device over each window. The figures below come from
`make large-signal`, run once on the schematic with MIM plate estimates.

| Figure | ss, 85 C, 1.71 V | ff, high R and C, 85 C, 1.71 V | tt, 27 C, 1.8 V |
|---|---|---|---|
| Gain at -20 dBm, high range | 13.40 dB | 11.26 dB | 11.96 dB |
| Gain at -20 dBm, low range | 4.57 dB | 3.42 dB | 3.50 dB |
| Least drain, high range | 0.51 V | 0.57 V | 0.89 V |
| Least M1a and M1b Vds, high range | 0.24 and 0.19 V | 0.26 and 0.21 V | 0.20 and 0.15 V |
| Least M2a and M2b Vds, high range | 0.27 and 0.32 V | 0.31 and 0.36 V | 0.69 and 0.73 V |
| Least drain, low range | 0.80 V | 0.82 V | 1.11 V |
| Least M1a Vds, low range | 0.26 V | 0.29 V | 0.22 V |
| Least M2a Vds, low range | 0.53 V | 0.52 V | 0.89 V |

At ss, 85 C and 1.71 V the drain swings down to 0.51 V in the high range,
which leaves the cascodes 0.27 V, near the edge of saturation. The gain
there is 0.18 dB below the 13.58 dB that the CI tran bench reads with a
-30 dBm tone at the same point, so the high range has compressed by about
0.2 dB at -20 dBm. M1 sits at 0.15 to 0.26 V of Vds at every
point, because vcas holds its drain near 0.2 V by design. These runs give
no row of the specification, and the low-range IIP3 waits for the model
and the two-tone sweep.
