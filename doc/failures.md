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

## 5. MIM bottom plates broke the low-range match

Each 30 x 30 um MIM unit hangs about 17 fF on its bottom plate. Carried in
the schematic for Cin (22 units), Cfg (11) and Cfd (6), about 0.66 pF in
all, they turned the input capacitive at 2 GHz. With Lg at 1.2 nH, S11 of
the low range reached -6.7 dB at ss, 85 C, 1.71 V (limit -8 dB) and the high
range -9.2 dB, in a scratch S-parameter deck.

Fix: Lg 2.1 nH and Ls 0.25 nH. The sparam bench then gave s11_low of
-8.67 dB and flatness_high of 1.19 dB at worst over ss, tt and ff.

## 6. Doubled M1 current left M2 in triode when hot

A scratch cut with M1 twice as wide (9.6 mA) and RL of 106 ohm put the drain
at 0.43 V at ss, 85 C, 1.71 V, with the M2 sources at 0.21 to 0.25 V, from
an operating point with every bias from the replica. The PTAT current and
the resistors' positive TC raise the RL drop by about 45 % from tt, 27 C.

Fix, in the reviewed plan only: RL may take at most about 90 ohm at
9.6 mA, so the drain keeps 0.55 V there. Not built.

## 7. Doubled M1 current left the Rf trim too weak

With M1 twice as wide and RL at 63 ohm, the gain moved only 2.8 dB over the
sixteen codes, against a 3.5 dB spread between ss and ff, while S11 reached
-2.2 dB at code 0. The gain follows RL || Rf, and with RL far below Rf it
hardly depends on Rf.

Fix, in the reviewed plan only: a drain shunt on the same trim bits (see
doc/attempts/s11_trimmed.md). Not built.

## 8. Extraction moved the low-range match past its limit

The first extracted core (every row of `signoff run signoff/mirga.toml` on
Magic's capacitance extraction) read s11_low of -7.80 dB at ss, 85 C,
1.71 V, against -8.66 dB on the schematic with estimated loads, and
settle_range of 1.02 us. Extraction put 81 fF on the gate against a 40 fF
estimate, about 80 fF between the plates of every MIM unit, and 124 to
164 fF on the two feedback nodes.

Fix: the range bias of doc/attempts/step_trimmed.md, attempt 5 (M1a 160 um
at twice the density in the low range, which raises the low-range Rin), and
Lg 2.5 nH with Ls 0.35 nH. In the whole signoff run on the extracted core
s11_low then read -8.96 dB, flatness_high 1.22 dB and settle_range
0.88 us at worst.

## 9. The model's fixture biased M1 apart from the front end

The first model fit read the core's ports with the source pin on a bias tee
returned straight to ground. The front end returns M1 through the 0.27 ohm
of the Ls coil, which costs 1.3 mV of gate-source voltage and about 1.6 %
of the M1 current. Embedding the simulated three-port with the coils gave
12.40 dB at ff, 85 C, 1.71 V and code 0, against 12.32 dB from the front
end, so 0.08 dB of the model's error came from the fixture and not from
the network.

Fix: the tee returns through the DC loss of the source coil, read from the
top cell, and so does the source pin of the core noise deck.

## 10. The first model network could not fit the trim array

The first network took the array as a conductance and a capacitance
growing with the code between two bare nodes. Fitted to the core's ports
at codes 0 and 15, it left 0.1 in S and a gain error that grew with the
code, up to 0.36 dB at ff, 85 C, 1.71 V against the 0.3 dB of
model_agreement. Below about 100 MHz the bias pins are no AC ground either,
and fitting from 10 MHz pulled the band values.

Fix: the network now holds both hold resistors to vcm, each off unit as
its strip in series with the open switch, and the channel capacitance that
an on switch adds to the gate end. The fit runs from 0.3 to 2.4 GHz. The
fit then reads 0.016 in S and the gain error 0.02 to 0.06 dB at the five
points that were run. The 10 MHz difference term of the IIP3 is taken from
this network outside its fitted band.

## 11. Model fits ran ten times slower side by side

numpy's linear algebra started a thread a core for each fit, although
every matrix is 12 x 12. Three fits run together with other benches took
100 to 160 s each, against about 10 s with one thread.

Fix: the model bench runs with OPENBLAS_NUM_THREADS=1 and
OMP_NUM_THREADS=1.

## 12. The analyser trim could keep code 8 without seeing the step

The first cut of the network-analyser trim measured a new code only when
the prediction moved the pick. When the first pick was code 8 itself, a
range ended with one measurement, so a step 20 % shorter than the model's
went unseen, and a synthetic case kept code 8 at 0.15 dB from the target
where code 7 lay 0.12 dB from it.

Fix: a pick that is the only code measured so far has its neighbour on the
target's side measured, so every range takes 2 or 3 measurements.

## 13. Settling was timed against a value still moving

The tran bench took the drain's final value from the run itself, at
1.39 us after power-up and at 2.99 us after the range change. At ss,
-40 C and 1.71 V the drain read 1.12525 V at 1.39 us, while the operating
point of the high range is 1.11857 V, so the 5 mV band sat 6.7 mV away
from the final value and the row read 1.35 us. The drain was still falling
when the value was taken, and the tone window from 1.4 us hid the rest of
its approach. The last whole run read at most 1.35 us at every point,
although at ss and 85 C the drain falls through its band, undershoots by
up to 7.9 mV and returns to it only after 1.7 us.

Fix: the bench solves the operating point of each range before the
transient. The fixture's sources carry their settled levels as dc values,
which an op takes and a uic transient ignores. Both settling times are
then taken in runs without the tone, power-up in a run that keeps the high
range to 3.1 us and the range change in the usual run, and a drain still
outside its band at the end of a run prints no time, so the row fails as
not measured. settle_power_up now reads 1.41 us at ss, -40 C, 1.71 V and
1.72 us at worst (ss, 85 C, 1.89 V), and settle_range 0.78 us and 0.88 us
at the same points. Gain, power and function are unchanged to the last
digit.

## 14. The matched trim could not reach 12 dB at a fast part's code 0

With the drain-shunt trim and RL of 75 ohm, code 0 of the high range read
11.49 dB at ff with low R, 27 C and 1.8 V, 0.96 dB short of the 12.45 dB
that the trim's cover needs. A larger feedback base bought 0.6 dB at most
and cost up to 2 dB of S11, because the gain of a matched code 0 is capped
by gm RL, which the drop on RL limits.

Fix: a PMOS bleed from vdd to the drain carries 35 to 40 % of M1's current,
so RL rose to 117 ohm at about the same drop. Code 0 then reads 12.88 dB
there, with shunt units shortened to 2.4 um to keep code 15 of a slow part
at 11.32 dB.

## 15. The bleed starved M1a in the low range

The first bleed was biased for the high range and stayed on in the low
range, where M1a alone carries 2.8 mA. The low range's gain fell 1.2 to
1.7 dB.

Fix: an NMOS on the filtered range line lifts the bleed's gate to 0.8 to
0.9 V below vdd in the low range, where the bleed passes at most about
0.1 mA.

## 16. The larger RL raised the low range's gain

With RL at 117 ohm the low range's gain rose with gm RL, and the range step
at tt fell to 7.3 dB. A shorter Rlow or a wider Rlow switch moved it by
under 1 dB and cost high-range S11 through the switch's capacitance.

Fix: a range shunt, a short res_high_po strip and a 120 um switch from the
AC-coupled drain to the held shunt node, on in the low range only. The
step reads 8.89 to 9.08 dB after trim over the corners.

## 17. The doubled M1 traded the input match against flatness

At 1120 um the gate node held about 2 pF (Cgs and about 0.6 pF of MIM
plates), and Re(Zin) fell to about 23 ohm at 2 GHz. Lg of 1.4 to 1.8 nH
held flatness within 0.7 dB but left S11 at -5.4 to -7.5 dB, and Lg of
2.6 nH gave -9.5 dB but 2.0 dB of flatness at ff. Extra drain capacitance
made both worse, and Ls of 0.3 nH worsened flatness.

Fix: M1 at 840 um for about the same current, which helped S11 and the NF
at 2 GHz, with Lg retuned to 2.4 nH after the bleed. S11 at code 8 still
reaches -8.07 dB at ss, 85 C, 1.71 V (doc/design_review.rst, F3).

## 18. The range shunt's strip could not be drawn

The schematic's range shunt was a 2.85 um res_high_po strip of 0.3 um. The
kit's generator draws no strip shorter than 0.5 um, and Magic flags its
strips up to that length (P+poly.1a), so the LNA's layout could not match
the schematic in LVS.

Fix: the strip was lengthened, first to 0.55 um, the shortest that draws
clean.

## 19. Extraction moved the low range's trim off centre

With the 0.55 um range shunt the low-range cover read 0.31 dB at ss and
0.65 dB at ff on the schematic with estimated loads, but -0.07 dB at ff on
the extracted core, where code 0 of a fast part fell short of 3 dB.

Fix: the range shunt was lengthened to 1 um, which raises the low range's
gain. The cover then reads 0.18 dB at ff and 0.56 dB at ss on the
extracted core.

## 20. The transient bench took 20 minutes a point on the drawn core

The tran bench measured the gain in one 3.1 us run from power-up with a
20 ps step, so that the 1 GHz tone in its two windows was resolved. On the
extracted second-design core, with 192 devices and about 12 pF of wiring,
each point took about 20 minutes at eight runs side by side, which would
have put CI far past its 30 minutes.

Fix: the bench solves each range's operating point and takes the gain in
two 120 ns runs at 20 ps that start from that settled state, with the
power from the high range's operating point. Power-up and the range change
are still timed from 0 V in runs without the tone at a 1 ns step. On the
first design's core five points then took five minutes one after another,
and the whole signoff run of the drawn second design took under ten
minutes for all its rows.

