# nf_high attempts

The row nf_high holds the high-range noise figure at code 8 at or below
5 dB from 0.3 to 2 GHz. The table lists the attempts. Attempts 1 and 2 were
run with `signoff sim signoff/mirga.toml noise` and the whole
`signoff run signoff/mirga.toml`. Attempt 3 was run in scratch decks built
from the same cells, at ff, 85 C and 1.71 V, which is the worst point, with
`set ngbehavior=hsa` as signoff runs ngspice. Every figure is a schematic
figure, the worst over the band.

| Attempt | Change | tt, 85 C, 1.71 V | ff, 85 C, 1.71 V |
|---|---|---|---|
| 1 | Array from 1600 to 164 ohm, code 8 at 256 ohm, 20 mirror units | 5.13 dB | not run |
| 2 | Array from 4000 to 177 ohm, code 8 at 320 ohm, 18 mirror units, Cfg 20 pF | 4.76 dB | 5.68 dB |
| 2, plates | Attempt 2 with MIM plate estimates, Lg 2.1 nH and Ls 0.25 nH (the landed design) | 5.08 dB | 5.85 dB |
| 3a | M1 and M2 twice as wide at the same current density (9.6 mA), RL halved, no plates | not run | 4.61 dB |
| 3b | M1 twice as wide at the same current | 5.02 dB | 5.74 dB |
| 3c | M1 twice as wide at L = 0.25 um, same current | not run | 6.53 dB |
| 3d | M1 at twice the current density, same width | not run | 5.38 dB |
| 3e | 3a with the drain shunt trim, Lg 2.2 nH, Ls 0.3 nH, no plates | 4.22 dB | 4.98 dB |

The noise bench now prints the budget at 1 GHz as figures (noise_m1,
noise_array, noise_follower, noise_load and noise_other, in units of
F - 1). At ff, 85 C and 1.71 V the landed design gives F - 1 of 2.49: M1a
and M1b 1.38, the trim array 0.49, follower and sink 0.33, RL 0.12 and the
rest 0.15. M1's channel noise is the largest source at every point, so an
earlier note here that named the array as the largest source was wrong.
The kit's M1 behaves as if gamma were near 3.

Only more current in M1 helped (3a). A wider or longer M1 at the same
current raised the noise at 2 GHz through its gate capacitance (3b, 3c),
and a denser M1 gained too little gm (3d). Twice the current needs RL near
60 ohm for the same gain, which makes the Rf trim too weak (see
s11_trimmed.md), so 3a only works with the drain shunt trim (3e). That
change is reviewed (doc/design_review.rst, section 5) but not built, and
3e was run without the MIM plate estimates, which cost the landed design
0.2 to 0.3 dB. The row stays pending with the best landed figure.

## Second design

Attempts 4a to 4c were made on the second design's schematic with
estimated plate and wire loads, before it was drawn, with the noise bench
at single points (4a, 4b) and at every corner and row point (4c). Attempt
4d is the drawn design. Each figure is the worst over the band at code 8.

| Attempt | Change | tt, 27 C, 1.8 V | ff, 85 C, 1.71 V |
|---|---|---|---|
| 4a | M1 1120 um at about 10 mA, drain-shunt trim, filtered trim lines, follower 400 um | 3.99 dB | 4.95 dB |
| 4b | 4a with M1 840 um at the same current, follower 600 um, RL 75 ohm | not run | 4.66 dB |
| 4c | 4b with a PMOS bleed under RL of 117 ohm, range shunt, Lg 2.4 nH | 3.73 dB | 4.77 dB |
| 4d | M1 at 11.4 mA, RL 107 ohm, Lg 2.8 nH, drawn and extracted (the landed design) | 3.69 dB | 4.73 dB |

Attempt 4b met the noise target but not the trim's reach at ff's code 0
(11.49 dB against 12.45 dB, doc/design_review.rst, F2). Attempt 4c met
both on the schematic. Attempt 4d is the landed design, drawn and
extracted, from the whole `signoff run signoff/mirga.toml`: nf_high reads
4.73 dB at worst and 3.69 dB at tt, 27 C, 1.8 V, and the NF at the picked
codes 4.24 dB at worst. The row is met. Its margin of 0.27 dB is under the
0.3 dB that the review asked for.
