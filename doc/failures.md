# MIRGA design failures

Each entry is a failure met while designing, with its cause and its fix.

## 1. High-range gain fell 1.9 dB by 2 GHz

The first LNA cut had Cfd at 30 pF, whose bottom plate (about 0.2 pF) sits
on the drain, and cascodes as wide as M1. At tt with ideal bias sources the
gain fell from 12.0 dB at 1 GHz to 10.1 dB at 2 GHz and S11 reached
-8.5 dB at 2 GHz. Because Cfd is only a few ohms at RF, its plate loads the
drain whichever way it faces.

Fix: Cfd was cut to 10 pF (67 fF of plate) and M2b to half the width of
M1b. Flatness became 0.7 dB and S11 -13 dB in the same run.

## 2. M1a left saturation in the low range

With M2a cut to half width as well, the low range put all of M1a's 4 mA
through a 60 um cascode, so the M1a drain sat at 0.15 V, gm stalled near
25 mS and the low-range gain came out at -0.4 dB.

Fix: M2a keeps the width of M1a, and vcas rises in the low range (the bias
replica carries the range switch as well), which brings the M1a drain to
0.3 V and the gain to 3.2 dB.

## 3. High range dead after a cold power-up

In the first whole-circuit transient at -40 C the high-range gain was
near 0 dB and the supply power 11 mW, while the S-parameters at the same
point were normal. The M2b gate was still at 0.7 V, not at vcas, 1.2 us
after the supply ramp. Its PMOS pass (2 um) has a gate drive of only vcas,
about 1 V, against a cold threshold of nearly the same, and it charged the
1.8 pF gate bypass far too slowly.

Fix: the pass is 40 um wide. The row function then read 0.6 dB at ss and
-40 C.

## 4. Power-up settling beyond 1 us

The tran bench put the drain within 5 mV of its final value 1.3 us after
the start of the supply ramp at ss and -40 C. The gate charges through Rgb
and the output resistance of the bias into Cin and Cfg, about 70 pF.

Fix, in part: Cfg was cut from 30 pF to 20 pF, which also flattened the
high-range gain. The range change now settles within 1 us at every corner
of the run. Power-up still takes 1.33 us at ss and stays on the pending
list, because halving Cin as well raised S11 by up to 4 dB.
