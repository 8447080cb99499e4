# step_trimmed attempts

The rows step_trimmed and step_trimmed_mismatch hold the high-range gain
less the low-range gain, after trim, within 8.5 to 9.5 dB. The step is set
at 27 C and 1.8 V, so its drift over temperature and supply is what the rows
judge. The table gives the step at code 8 from -40 to 85 C at tt and 1.8 V,
from scratch S-parameter decks built from the project's cells, with
`set ngbehavior=hsa`. Attempts 2 to 4 use the doubled M1 and the drain shunt
trim of nf_high.md attempt 3e, which are not built.

| Attempt | Low-range current density of M1a, against the high range | Step at -40 C | Step at 85 C | Drift |
|---|---|---|---|---|
| 1 (landed) | about 4 times, gm/Id near 8 | 8.54 dB (trimmed) | 9.18 dB (trimmed) | +0.64 dB |
| 2 | equal, M1a a third of M1 | 9.23 dB | 8.61 dB | -0.62 dB |
| 2b | equal, M1a three sevenths of M1 | 7.57 dB | 7.25 dB | -0.32 dB |
| 3 | 1.5 times | 7.04 dB | 6.71 dB | -0.33 dB |
| 4 | 2 times, M1a a quarter of M1, Rlow 200 ohm | 8.89 dB | 8.72 dB | -0.17 dB |
| 5 (built) | 2 times, M1a 160 um of 560 um, Rlow 350 ohm, first-cut M1 current | 8.97 dB (trimmed) | 9.18 dB (trimmed) | within 0.21 dB |

Attempt 5 is attempt 4's bias on the landed core: the M1 current and
width stay, M1a takes 160 of the 560 um, and the replica turns off two of
its four fingers in the low range. Its figures are trimmed steps at tt, -40
to 85 C and 1.71 to 1.89 V, from `signoff sim signoff/mirga.toml trim` on
the extracted core, and the rows now pass (see the README).

The cause is in the two ranges' bias points. The high-range gain rises with
temperature because the PTAT current holds gm of a moderately inverted M1
nearly constant while RL and Rf rise by 514 ppm/K. A densely biased M1a
loses gm as the mobility falls, which cancels the resistors' rise, so the
low range stays flat and the step grows by 0.6 dB. With equal densities the
low range, whose loop gain is smaller, rises faster than the high range and
the step shrinks. A density ratio of 2 leaves 0.2 dB or less over
temperature, with a replica that turns off two of its four fingers in the
low range. The two-tone run of doc/crossing.md shows what it costs in the
low-range IIP3.
