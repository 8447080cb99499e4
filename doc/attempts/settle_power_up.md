# settle_power_up attempts

The project row settle_power_up holds the time from the start of the
0.2 us supply ramp until the LNA drain stays within 5 mV of its final value
at or below 1 us. The table lists the attempts. Attempt 1 is from the first
cut's whole signoff run. Attempts 2 and 3 were run with `signoff sim
signoff/mirga.toml tran --corner ss --at vdd=1.71 --at temp=-40
--schematic` on a copy of the project (the schematic without wire loads,
where the landed design reads 1.33 us), and neither was kept. Attempts 1
to 3 took the final value as the drain's own value at 1.39 us, which was
still moving (doc/failures.md, entry 13). Attempt 4 changed the bench
alone, and it was run with `signoff sim signoff/mirga.toml tran -j 2
--samples 0` at all 12 points of the row and at tt.

| Attempt | Change | Settling at ss, -40 C, 1.71 V | Cost |
|---|---|---|---|
| 1 (landed) | Cfg from 30 to 20 pF | 1.33 us, 1.35 us on the extracted core | none |
| 2 | Rgb from 2 to 1 kohm | 1.28 us | nf_high 0.1 dB worse at ff, 85 C (5.88 dB) |
| 3 | Bias replica and its mirror at twice the current | 1.24 us | 0.2 mA of supply current |
| 4 | Band around each range's operating point, power-up timed without the tone and with the high range held | 1.41 us, 1.72 us at ss, 85 C, 1.89 V | none, bench only |
| 5 (landed) | The drawn second design (bleed, drain-shunt trim, filtered control lines, 840 um M1) with the bench of attempt 4 | 1.80 us, 1.88 us at ss, 85 C, 1.71 V | the whole core |

A transient that saves every bias node at the same point shows vgate
within 5 mV at 0.91 us, vcas at 0.92 us, vfollow at 1.22 us, the LNA gate
at 1.18 us and the drain at 1.35 us. The drain is about ten times as
sensitive as the gate, so it needs the gate within about 0.5 mV. Halving
Rgb or the replica's output impedance moved it by only 0.05 to 0.1 us,
which shows that the slow mode is not the gate's RC alone but the gate,
the two DC blocks and the feedback loop together, as review R4 warned. The
row stays pending with its best figure.

With attempt 4 the row misses at 8 of the 12 points, every ss and tt
point, and meets 1 us only at ff (0.90 to 0.99 us). The worst points are
now hot. At ss, 85 C and either supply the drain passes down through its
band near 1.25 us, falls 7.4 to 7.9 mV below its operating point by
1.6 us and enters the band for good at 1.72 us. A longer run at ss, 85 C,
1.71 V with the high range held shows it within 0.12 mV of the operating
point at 2.5 us. The slow mode is the one described above, and the
undershoot shows that it is not a single pole. The row stays pending with
the new worst figure.

Attempt 5 is the whole `signoff run signoff/mirga.toml` of the drawn second
design on its extracted core. It misses at every point: 1.04 to 1.07 us at
ff, 1.41 to 1.48 us at tt and 1.79 to 1.88 us at ss. Its slow mode was not
analysed yet.
