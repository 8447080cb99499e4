# nf_high attempts

The row nf_high holds the high-range noise figure at code 8 at or below
5 dB from 0.3 to 2 GHz. The table lists the attempts made on the first cut.
Attempt 1 was run with `signoff sim signoff/mirga.toml noise --corner tt`
and attempt 2 with the whole `signoff run signoff/mirga.toml`. Every figure
is a schematic figure, the worst over the band.

| Attempt | Change | tt, 85 C, 1.71 V | Worst corner |
|---|---|---|---|
| 1 | Array from 1600 to 164 ohm, code 8 at 256 ohm, 20 mirror units | 5.13 dB | not run (tt only) |
| 2 | Array from 4000 to 177 ohm, code 8 at 320 ohm, 18 mirror units, Cfg 20 pF | 4.76 dB | 5.68 dB, ff, 85 C, 1.71 V |

In a scratch deck at tt, 85 C and 1 GHz, an ideal noiseless 320 ohm
feedback resistor in place of the array lowered the NF from 4.49 dB to
3.86 dB, and noiseless hold resistors
took another 0.03 dB. The array is therefore the largest single source,
and it grows as code 8 moves to a lower Rf. The trim span below code 8 and
the NF pull Rf at code 8 in opposite directions, so a third attempt needs
a trim that does not rest on Rf alone (for example RL trimmed with the same
code, which review R7 keeps in reserve).
