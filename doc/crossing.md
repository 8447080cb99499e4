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
| settle_power_up | 1.35 us (pending) | 0.93 us | 0.94 us | 1.30 us (pending) |
| settle_range | 0.78 us | 0.54 us | 0.50 us | 0.83 us |
| Codes picked, high and low | 10 and 12 | 3 and 4 | 4 and 3 | 7 and 11 |
| gain_high_trimmed | 11.30 dB | 11.08 dB | 11.83 dB | 12.13 dB |
| step_trimmed | 9.04 dB | 9.10 dB | 8.90 dB | 9.07 dB |
| trim_cover_high | 1.30 dB | 1.15 dB | 1.60 dB | 2.16 dB |
| trim_cover_low | 0.67 dB | 1.27 dB | 1.17 dB | 1.10 dB |
| s11_trimmed | -9.35 dB | -7.70 dB (pending) | -8.95 dB | -9.98 dB |

The trim covers both ranges at all four points, with 0.67 dB or more. The
crossings spread the gain before trim less than the CI corners do (10.30
to 11.82 dB against 9.25 to 11.91 dB in the high range), because the
resistor sheet sets most of the gain. S11 at the picked codes misses only
at ff, 85 C, 1.71 V, which the pending row s11_trimmed holds, and the
power-up settling misses at ff with high R and C (1.30 us) as at ss, which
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
available power at 1.00 and 1.01 GHz from the 50 ohm source, and takes the
fundamental and the worse third-order product (0.99 or 1.02 GHz) from an
FFT of three periods of the spacing, after the operating point. IIP3 is
referred to the available power of one tone. The figures below come from
`make two-tone`, run once on the extracted core with the bias schematic.
The input sweep at tt, 27 C and 1.8 V gives a steady intercept, so the
products follow the third-order slope up to -15 dBm a tone.

| Tone power | Output fundamental | Output IM3 | IIP3 |
|---|---|---|---|
| -35 dBm | -34.47 dBm | -102.24 dBm | -1.11 dBm |
| -30 dBm | -29.48 dBm | -87.23 dBm | -1.13 dBm |
| -25 dBm | -24.54 dBm | -72.20 dBm | -1.17 dBm |
| -20 dBm | -19.73 dBm | -57.17 dBm | -1.28 dBm |
| -15 dBm | -15.37 dBm | -42.42 dBm | -1.48 dBm |

At -25 dBm a tone the row ends give the IIP3 below, against the -5 dBm of
the specification, which judges it from the model.

| Point | IIP3 |
|---|---|
| ss, -40 C, 1.71 V | -3.42 dBm |
| ss, -40 C, 1.89 V | -3.04 dBm |
| ss, 85 C, 1.71 V | -0.75 dBm |
| ss, 85 C, 1.89 V | -0.37 dBm |
| ff, -40 C, 1.71 V | -0.34 dBm |
| ff, -40 C, 1.89 V | -0.04 dBm |
| ff, 85 C, 1.71 V | 1.45 dBm |
| ff, 85 C, 1.89 V | 1.93 dBm |

The worst point, ss at -40 C, keeps 1.6 dB. The range bias with twice the
density, not four times, cost about 1 dB there: the same bench on the
landed core before that change gave -2.17 dBm at ss, -40 C, 1.71 V and
-0.44 dBm at tt, both on the schematic with estimated loads.
