# s11_trimmed attempts

The project row s11_trimmed holds S11 at or below -8 dB from 0.3 to 2 GHz at
the codes that the trim picks. It misses where a corner needs a code far
from 8, because Rin = (Rf + RL) / (1 + gm RL) follows Rf. The figures below
are from scratch S-parameter decks built from the project's cells at 27 C
and 1.8 V, with `set ngbehavior=hsa`, except the landed ones.

| Attempt | Trim | S11 at codes 0, 8 and 15, high range | Span, codes 0 to 15 | Worst case |
|---|---|---|---|---|
| 1 (landed, before plates) | Rf alone, array from 4000 to 177 ohm | -2.4, -12.3 and -9.9 dB at ff | 4.9 dB at ff | -6.63 dB at the picked code 3, ff, 85 C, 1.71 V |
| 2 | Rf alone, M1 current doubled, RL 63 ohm | -2.2, -11.9 and -8.7 dB at tt | 2.8 dB at tt | the span misses the 3.5 dB spread |
| 3 | Rf and a drain shunt on the same code, no MIM plates | -15.2, -12.6 and -11.9 dB at tt | 5.2 dB at tt | -10.0 dB at ff, code 15 |
| 3, plates | as 3, with MIM plate estimates and RL 80 ohm | -8.2, -8.7 and -8.1 dB at tt | 4.1 dB at tt | not run at ss and ff |

The landed design with MIM plate estimates reads -6.25 dB at ff, 85 C,
1.71 V in the trim bench.

Attempt 3 adds, on each trim bit, units from the array's drain end to a
bypassed node held at vcm. Each code step then adds conductance at the drain
(lowering the gain and raising Rin) and in the feedback (lowering the gain
and lowering Rin), so Rin stays near 50 ohm over the codes. With the MIM
plate estimates the 2 GHz match of that design falls to about -8 dB, which
must be recovered in the input network before it is built. The change is
reviewed in doc/design_review.rst, section 5, and the row stays pending.

The scratch cut of attempt 3 (also nf_high.md attempt 3e and
step_trimmed.md attempt 4) had these sizes, for the next build:

| Part | Size |
|---|---|
| M1a, M1b | 280 and 840 um, 5 um fingers, L 0.15 um |
| M2a, M2b | 280 and 420 um |
| Replica | sections a and b one finger each on vcas, section c two fingers switched by the range, 17 mirror units (170 uA) |
| RL | two res_high_po strips, w 5.73 um, l 2.5 um, in parallel (106 ohm, too much drop when hot, see D1) |
| Rf array | base of four w 1 um, l 5 um strips, units w 1 um, l 20 um |
| Drain shunt | fifteen units w 1 um, l 2.2 um, each with an 18 um switch, to a node held at vcm by a w 1 um, l 9.6 um strip and bypassed by twelve MIM units |
| Rlow | w 2.85 um, l 0.5 um |
| Lg, Ls | 2.2 nH and 0.3 nH |
