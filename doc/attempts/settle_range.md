# settle_range attempts

The project row settle_range holds the drain within 5 mV of the low
range's operating point at most 1 us after the range changes. The table
lists the attempts, each from the whole `signoff run signoff/mirga.toml` on
the extracted core with the bias schematic.

| Attempt | Design | Worst | Where |
|---|---|---|---|
| 1 | First design, settling against the operating point | 0.88 us | ss, 85 C, 1.89 V |
| 2 (landed) | Drawn second design | 1.08 us | ss, 85 C, 1.89 V |

The second design misses only at ss and 85 C (1.00 us at 1.71 V and
1.08 us at 1.89 V), and reads 0.39 to 0.72 us at the other points. At the
range change its bleed turns off through its filtered gate and the range
shunt joins the drain to the held shunt node, and either may set the slow
mode. No run has separated them yet, so the row stays pending.
