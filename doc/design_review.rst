==========================
MIRGA design review record
==========================

1 Scope
=======

The plan of MIRGA was reviewed against the specification and the locked
limits before any circuit was simulated. Each finding below was worked
by hand on a concrete case and its fix is in the design. The last column
names the test or run that covers the finding and whether that run has
been made. A second reading of the plan raised the cases in section 3.

2 Findings on the plan
======================

The table lists each finding with its failing case, its severity, the fix
and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - High range, code 8, tt. With Lg of 3 nH and a drain pole near
       2 GHz the gain at 2 GHz falls 1.5 to 2.2 dB below its 1 GHz value
       and S11 reaches -7.4 dB.
     - fatal
     - Lg of 1.2 nH and a drain node under 0.3 pF, the bottom plate of
       Cfd included. Cfd was cut to 10 pF and M2b to half width once the
       first simulation showed the plate's weight.
     - sparam rows flatness_high, s11_high and s11_low, met at every
       corner in CI on the extracted core (worst 1.22 dB, -11.82 dB and
       -8.96 dB).
   * - R2
     - tt, code 8. The first gain equation left out the pin-to-gate
       divider, the cascode share, the follower's output resistance and
       its body factor, so both ranges were centred low.
     - fatal
     - Code 8 is centred at 12.0 dB and 3.0 dB at the pin by simulation.
     - function_typical, trim_cover_high, trim_cover_low, met in CI.
   * - R3
     - High range, tt. Rin runs from about 108 ohm at code 0 to 33 ohm at
       code 15, so a model that takes the gate voltage as the pin voltage
       misses by up to 1.65 dB.
     - fatal
     - The model is a small-signal network with Lg, Cin, Cgs, Cgd, Ls and
       the drain capacitance, fitted from port-level runs.
     - model_agreement at all 16 codes, met at every corner in CI on the
       extracted core, 0.05 dB at worst (ff, 85 C, 1.71 V). The model is
       fitted at codes 0 and 15 only.
   * - R4
     - tt, range change. Rgb of 10 kohm and 50 kohm hold resistors with
       30 pF blocks settle in 5 to 12 us.
     - serious
     - Rgb of 2 kohm, hold resistors of 3.5 kohm and Cfg of 20 pF.
     - tran bench, which prints the settling time after power-up and
       after the range change, held by the project rows settle_power_up
       and settle_range. Run at every corner in CI. The range change
       settles within 1 us. Power-up takes up to 1.35 us and is listed in
       signoff/pending.
   * - R5
     - ss, 1.71 V, 85 C, high R. PTAT current and the positive TC of
       res_high_po put the drain 0.15 V above the edge of M2.
     - serious
     - M1 near gm/Id 15 in the high range.
     - Row function at ss in CI. The large-signal run (doc/crossing.md)
       puts the least drain at 0.54 V with a -20 dBm tone at ss, 1.71 V,
       85 C and at 0.56 V at the ff, high R crossing, with 0.30 V left on
       the cascodes.
   * - R6
     - Low range, tt. With the input matched the shunt feedback gives only
       1 to 2 dB of IIP3, so M1 at gm/Id 12 to 15 misses 0 dBm.
     - serious
     - The range switch turns M1b off and the bias raises the current
       density of M1a to gm/Id 9 to 10.
     - iip3_low from the model, met at every corner in CI on the
       extracted core, -3.21 dBm at worst (ss, -40 C, 1.71 V). The
       transistor two-tone sweep of doc/crossing.md reads -3.42 dBm
       there.
   * - R7
     - Codes 0 and 1 of the high range give Rin of 108 to 122 ohm, so
       S11 at the codes that the crossed corners pick is -6.8 to -7.8 dB.
     - serious
     - Code 8 centred in dB. The trim bench prints S11 at the picked codes
       and the project row s11_trimmed holds it at -8 dB.
     - Row s11_trimmed in CI. It misses at ff with low R (-6.25 dB at
       code 3 on the first cut, -7.70 dB on the extracted core) and is
       listed in signoff/pending. The crossing run (doc/crossing.md) meets
       it at the other three crossings.
   * - R8
     - The locked rows imply about 114 runs, and microsecond settling makes
       each tran run 5 to 10 minutes.
     - serious
     - Fast settling (R4) and the tone only in the measurement windows.
     - CI run time, recorded in the README.
   * - R9
     - At vcm = 0.5 V a 0.8 V peak forward-biases the array junctions and
       turns an on switch off.
     - minor
     - Each switch on the gate-side end of its unit. The usable swing is
       about 0.25 V peak.
     - Large-signal tran at -20 dBm in the low range (doc/crossing.md),
       which kept M1a at 0.22 V or more of Vds and M2a at 0.75 V or more
       on the extracted core.
   * - R10
     - The noise budget left out the sink, so NF is about 2.8 dB at mid
       band and the 4 dB stretch row keeps about 10 % of margin.
     - minor
     - The sink is 0.5 um long.
     - nf_high and nf_high_stretch, run at every corner in CI. nf_high
       misses at ff and 85 C (5.68 dB) and is listed in signoff/pending.

3 Cases from the second reading
===============================

The second reading raised one case. The table gives the case, its severity,
what was run and the row or item that keeps it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Case
     - Severity
     - Run and fix
     - Covered by
   * - C1
     - The trim span of the plan (Rf from 900 to 250 ohm) is about 3 dB,
       narrower than a pre-trim spread of about +-2 dB at the crossed
       corners, and the CI corners pair ss with high R and ff with low R,
       where the errors were expected to cancel.
     - serious
     - The array was widened to about 4 kohm at code 0 and 177 ohm at
       code 15. At tt the span about code 8 is +2.7 and -2.0 dB in the
       high range and +2.8 and -2.2 dB in the low range. The trim bench
       was run once by hand at the two crossings (ss with low R, ff with
       high R, 27 C, 1.8 V) and gave covers of 1.71 and 0.64 dB, and 1.63
       and 0.56 dB. In this design the resistor sheet sets most of the
       gain, so the CI corners are the wider ones (ss with high R reads
       13.6 dB before trim and ff with low R 10.2 dB) and the crossings
       the milder ones.
     - trim_cover_high and trim_cover_low at ss and ff in CI, and at the
       four crossings in the crossing run (doc/crossing.md), where every
       cover is 0.67 dB or more on the extracted core. A first crossing
       run on the schematic found the low-range target 0.08 dB inside
       code 15 at ff with high R and C, which the range bias of V3 moved
       to 1.10 dB.

4 Cases from the review of the first cut
========================================

The first cut was simulated with its own decks at every corner, and eight
cases were raised. The table gives each case, its severity, the fix or the
reason for none, and the run that covers it. Figures after a fix come from
the whole `signoff run signoff/mirga.toml` on the extracted core with the
bias schematic, unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Case
     - Severity
     - Fix
     - Covered by
   * - V1
     - nf_high misses, 5.68 dB at ff, 85 C, 1.71 V. M1's channel noise is
       56 to 61 % of F - 1 at every point, three times the plan's budget.
     - serious
     - The noise bench prints its budget at 1 GHz as figures. More M1
       current is the one lever found (doc/attempts/nf_high.md). It needs
       the drain shunt trim of section 5, which is reviewed and not built.
     - nf_high in CI, pending at 5.87 dB (ff, 85 C, 1.71 V) with three
       recorded attempts. The budget figures are printed at every point.
   * - V2
     - The trimmed high gain keeps 0.02 dB of margin (11.02 dB at ss,
       -40 C, 1.71 V), as the gain rises about 0.8 dB from -40 to 85 C and
       0.4 dB from 1.71 to 1.89 V.
     - serious
     - None in the gain path. The rise follows the resistors' TC at a PTAT
       current, and M1's current also rises 3.6 % with the supply, through
       the PMOS mirror and the short M1. The range bias of V3 and the
       retuned Ls moved the worst point up.
     - gain_high_trimmed and its mismatch row in CI, met at 11.08 dB (ff,
       85 C, 1.71 V) and 11.27 dB (tt, -40 C, 1.71 V, sample 4).
   * - V3
     - The range step drifts from 8.54 to 9.18 dB over temperature at tt
       and reaches 9.75 dB at ff, 85 C, 1.89 V.
     - serious
     - Runs of the low-range density of M1a found the cause
       (doc/attempts/step_trimmed.md). M1a now takes 160 of M1's 560 um,
       and the replica turns off two of its four fingers in the low range,
       so M1a runs at twice the density of the high range, not four times,
       with Rlow at about 350 ohm. The low-range IIP3 this costs is in the
       two-tone run of doc/crossing.md.
     - step_trimmed and its mismatch row in CI, met at 8.75 to 9.45 dB and
       8.78 to 9.17 dB.
   * - V4
     - S11 at the picked code misses, -6.63 dB at ff, 85 C, 1.71 V, code 3,
       the failing case of review R7.
     - serious
     - A drain shunt on the same trim bits holds Rin over the codes
       (doc/attempts/s11_trimmed.md). Reviewed in section 5, not built.
     - s11_trimmed in CI, pending at -7.70 dB (ff, 85 C, 1.71 V, code 3).
   * - V5
     - In the low range the M1a drain sits at 0.20 V at ss, -40 C, 1.71 V.
       The low-range IIP3 is -2.2 dBm at that point and the gain
       compresses by 1 dB at -15 dBm a tone.
     - serious
     - None in the circuit. The large-signal and two-tone runs are built
       (`make large-signal`, `make two-tone`) and recorded in
       doc/crossing.md. The range bias of V3 lowered M1a's density, which
       cost about 1 dB of IIP3 at ss, -40 C.
     - The large-signal run, which reads 0.54 V of least drain and 0.26 V
       of least M1a Vds at ss, 85 C, 1.71 V on the extracted core, and the
       two-tone run, which reads an IIP3 of -3.4 dBm at worst there. The
       row iip3_low waits for the model.
   * - V6
     - The noise bench's resistor check only echoed a line, so it could
       never fail.
     - minor
     - The ratio is a figure held between 0.9 and 1.1 by the project row
       resistor_noise.
     - resistor_noise in CI at tt, met at 1.000.
   * - V7
     - The row function keeps 0.29 dB (2.71 dB at ff, 85 C, 1.71 V) before
       extraction.
     - serious
     - Lg and Ls were retuned with the plates of V8 and again on the
       extracted core. The worst point stays at ff, 85 C, 1.71 V, where the
       gain before trim is lowest.
     - function in CI on the extracted core, met at 2.76 dB, which leaves
       0.24 dB.
   * - V8
     - The bottom plates of Cin and Cfg (about 17 fF a 30 x 30 um unit)
       land on the gate, about 0.57 pF after extraction against 40 fF in
       the schematic.
     - fatal
     - Every MIM is the 30 x 30 um unit, repeated, with its plate carried
       as an estimated load: Cin's on the pin side, Cfg's and Cfd's on the
       array side, Cc's on the follower gate and Cout's on the follower
       source. With them S11 of the low range fell to -6.7 dB, so Lg went
       to 2.1 nH and Ls to 0.25 nH (doc/failures.md, note 5). The core is
       now drawn, the estimates are gone, and extraction moved s11_low to
       -7.80 dB, so Lg went to 2.5 nH and Ls to 0.35 nH with the range
       bias of V3 (doc/failures.md, note 8).
     - sparam rows in CI on the extracted core at every corner: s11_high
       -11.82 dB, s11_low -8.96 dB and flatness_high 1.22 dB at worst, and
       the same s11_high in signoff/core.toml.

5 Review of the drain shunt trim
================================

Cases V1, V3 and V4 led to a changed plan: M1 and M2 twice as wide at the
same current density, and a second binary array on the same trim bits that
shunts the array's drain end to a bypassed node held at vcm, so that each
code step lowers the gain while Rin stays near 50 ohm. A reviewer who had
only the specification and the changed plan worked cases through it, by
hand and with a rebuild of its own (ideal bias and resistors, so its
absolute gains are indicative). The change is not built. The table gives
each finding with the fix that it needs before it is.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The shunt carries no DC, so the whole 9.6 mA drops on the 89 ohm
       RL. At ss, high R, 85 C, 1.71 V that is 1.19 V and the drain sits
       at 0.52 V, 0.23 V short of the plan's 0.45 V plus 0.3 V of swing.
       The plan's 0.6 V drop at tt was figured on the shunted load.
     - serious
     - Budget the drop on RL itself, with RL near 70 ohm, or show in a
       large-signal run that less swing is enough. A scratch operating
       point of a 106 ohm cut gave 0.43 V there (doc/failures.md, note 6).
     - The drain and the M2 drain-source voltage in the tran bench at that
       corner, and the large-signal run.
   * - D2
     - Each off switch leaves its capacitance (about 20 fF with wiring for
       a 25 um switch) at the far end of its unit. With it, S11 at 2 GHz at
       code 0 is -7.0 dB at ff, low R, 85 C and -5.8 dB at ss, high R,
       85 C, where the gain also falls 1.9 dB from 1 to 2 GHz.
     - serious
     - Place each shunt switch at the drain end of its unit or halve its
       width, carry the switch and unit parasitics in the schematic, and
       retune Lg for the larger gate capacitance.
     - The sparam and stability benches at codes 0, 8 and 15 in both
       ranges at every corner.
   * - D3
     - Cfd and the shunt bypass add about 100 ohm of reactance at 0.3 GHz
       in series with the shunt, so at code 15 the gain at 0.3 GHz is 1.6
       to 1.8 dB above its 1 GHz value, beyond the 1.5 dB of
       flatness_high at the codes that slow parts pick.
     - serious
     - A bypass near 36 pF and Cfd near 20 pF, sized with D2, because a
       larger Cfd costs S11 at 2 GHz.
     - Flatness at code 15 from the runs of D2.
   * - D4
     - With Rlow unchanged the range step at code 8 falls by about 1.3 dB
       and the low-range span is 4.2 dB, not 5.6 dB.
     - serious
     - Rlow near 210 ohm, or a lower low-range current. The scratch cut of
       doc/attempts/step_trimmed.md, attempt 4, already uses Rlow of
       200 ohm and reads a 8.8 dB step at tt.
     - step_db and cover_low_db of the trim bench at every corner.
   * - D5
     - Equal conductance steps put the dB centre of the trim near code 6,
       not 8 (+3.0 and -1.9 dB about code 8 in the rebuild), and the
       steps run from 0.43 to 0.23 dB, so half a step can take 0.22 dB
       against 0.13 dB in the gain-error budget.
     - serious
     - A shunt step about 25 % larger with the feedback step at 1/7.5 of
       it, or a pre-trim code at the dB centre, and half a step budgeted
       at 0.25 dB.
     - cover_high_db and cover_low_db at every corner and in the crossing
       run.
   * - D6
     - M2 at 720 um puts about 0.44 pF on the drain alone, and the node
       totals about 0.7 pF against the 0.3 pF of the plan.
     - minor
     - Restate the drain budget near 0.75 pF and check flatness at code 0
       as well as code 8.
     - The 2 GHz flatness at code 0 at ss, high R, 85 C.

The reviewer found these parts sound: 29 mW at tt by hand, Rin of 56, 54
and 52 ohm at codes 0, 8 and 15 at 1 GHz, Rollett K above 34 in both ranges
at codes 0, 8 and 15, 0.05 to 0.085 of F - 1 from the shunt array, the
shunt switches over a 0.3 V swing, the new held node within 6 mV of 0.5 V
at 1 us, and about 760 CPU seconds more for separate code 0 and code 15
sweeps.

6 Cases from the review of the drawn core
=========================================

The drawn and extracted first design was reviewed against the
specification at the codes that the trim picks, and its ground return,
settling reference, pass device, package and well junction were worked
through. The table lists each case with the run that covers it. "Second
design" figures in sections 6 to 8 come from the second design's schematic
with estimated plate and wire loads, run at every corner and row point
without mismatch before it was drawn (a make target that has gone since the
design became the product). They are not extracted figures. Section 9
gives each case on the drawn and extracted second design.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - nf_high at code 8 reads 5.87 dB at ff, 85 C, 1.71 V and 4.16 dB at
       tt, 27 C. F - 1 at 1 GHz there is 2.45, with M1 at 1.32.
     - serious
     - The second design: M1 at 840 um and about 9 mA, the drain-shunt
       trim, a PMOS bleed under a larger RL and a wider follower.
     - nf_high in CI, pending at 5.87 dB on the drawn first design. The
       second design reads 4.77 dB at worst (ff, 85 C, 1.71 V) and 3.73 dB
       at tt, 27 C, 1.8 V in the schematic run.
   * - W2
     - A slow part trims to code 10, where NF is 5.30 dB at ss, 85 C,
       1.71 V. Code 8 passes there only because it is not the part's code.
     - serious
     - The trim bench runs .noise at the picked high-range code, and the
       project row nf_trimmed holds it at 5 dB.
     - nf_trimmed in CI, pending at 5.30 dB on the first design. The
       second design reads 4.36 dB at worst, at ff's code 2.
   * - W3
     - A fast part at code 3 tilts by 2.00 dB from 1 to 2 GHz at ff, 85 C,
       1.71 V, and S11 is -7.70 dB there.
     - serious
     - The trim bench measures flatness at the picked code, and the
       project row flatness_trimmed holds it at 1.5 dB. The matched trim
       of the second design holds Rin over the codes.
     - flatness_trimmed in CI, pending at 2.09 dB on the first design. The
       second design reads 0.86 dB at worst, and s11_trimmed -8.64 dB.
   * - W4
     - The LNA's rings, plates and switch bodies return to vss through one
       1.2 um met2 track of about 34 ohm. With 34 ohm in that path S11 at
       code 8 moved from -12.19 to -9.49 dB at ss, 85 C, 1.71 V.
     - serious
     - A ground mesh with ties on every side of the rings, and a layout
       script that prints the worst ring-to-pin resistance from the drawn
       metal, held under 1 ohm by a test.
     - Not built. It comes with the redraw of the second design, and the
       pending list holds it as ground-mesh.
   * - W6
     - In the high range at ss, -40 C, 1.71 V the M2b gate pass has Vsg
       of 1.026 V against the threshold magnitude of 1.090 V with its body at vdd, so gate_b
       hangs on about 5 kohm.
     - minor
     - The second design puts the pass in its own n-well tied to vcas.
     - Operating point of the second design at ss, -40 C, 1.71 V: Vsg
       1.103 V against the threshold magnitude 0.985 V, 2.2 mS (about 470 ohm). At ss, 85 C,
       1.71 V it is 6.3 mS.
   * - W8
     - Thin margins on the first design: gain_high_trimmed 0.08 dB,
       step_trimmed 0.05 dB, function 0.24 dB, flatness_high 0.28 dB.
     - minor
     - Size the second design for 0.25 dB or more inside each window.
     - The second design in the schematic run: gain_high_trimmed 11.37 to
       12.52 dB (0.37 dB margin), step_trimmed 8.89 to 9.08 dB (0.39 dB),
       function 2.59 dB (0.41 dB), flatness_high 1.17 dB (0.33 dB).

7 Answers to the review of the second design
============================================

The review of the second design (F1 to F4 of the plan's review) asked for
runs before the arrays are drawn. The second design was built as a
schematic with estimated loads and run at every corner, plus single sparam
runs at codes 0 and 15. The table gives each answer. F1 and F3 are still
open on that schematic, which is why the arrays were not drawn then.
Section 9 gives their state on the drawn design.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Case and what the runs showed
     - Severity
     - Fix built
     - State
   * - F1
     - Noise budget rebuilt from measured cuts with the plates estimated.
       At ff, 85 C, 1.71 V, code 8, nf_high is 4.77 dB, and F - 1 at 1 GHz
       is 1.52: M1 0.68, trim array 0.32, follower and sink 0.18, and RL,
       bleed and the rest 0.33. Extraction cost the first core 0.2 to
       0.3 dB, so the drawn figure would be near 5.0 dB.
     - serious
     - None beyond F2. An earlier cut with RL of 75 ohm, no bleed and
       other trim lengths read 4.66 dB at the same point, so the bleed and
       its larger RL cost about 0.1 dB.
     - Open. The margin is 0.23 dB on the schematic against the 0.3 dB
       asked, before extraction.
   * - F2
     - Code 0 at ff with low R, 27 C, 1.8 V read 11.49 dB with RL of
       75 ohm, against 12.45 dB needed. A feedback base of about 600 and
       800 ohm instead of 450 ohm added 0.3 and 0.6 dB at code 0 and cost
       about 1 and 2 dB of S11 at codes 0 and 8, because gm RL caps the
       gain.
     - serious
     - A PMOS bleed carrying 35 to 40 % of M1's current under RL of
       117 ohm, off in the low range; shunt units of 2.4 um; a range
       shunt for the low range.
     - Closed on the schematic: trim_cover_high 0.68 dB (ss) and 0.88 dB
       (ff), so code 0 reaches 12.88 dB at ff. trim_cover_low is 0.20 dB
       at ss, under the 0.3 dB aimed at.
   * - F3
     - S11 of the second design: -8.07 dB at code 8 (ss, 85 C, 1.71 V),
       and at code 0 -6.19 dB (ss, 85 C), -7.21 dB (tt) and -8.00 dB (ff,
       -40 C). Code 15 reads -9.50 to -10.79 dB in the high range and
       -8.34 to -9.10 dB in the low range. The trim picks codes 2 and 1
       at ff, and s11_trimmed reads -8.64 dB at worst over the corners.
     - serious
     - Lg 2.4 nH, retuned with the bleed.
     - Open. Code 8 and code 0 miss -9 dB before extraction.
   * - D1
     - The drop on RL. With the bleed the drain sits at 0.93 V at ss, 85 C,
       1.71 V in the tran bench (0.96 V at the operating point), and M2b
       keeps 0.64 V of Vds.
     - serious
     - The bleed.
     - Closed on the schematic.
   * - D2
     - Off switches at the far end. The shunt switches sit at the held
       end of their strips.
     - serious
     - As built.
     - The sparam runs at codes 0, 8 and 15 of F3.
   * - D3
     - Low-frequency reactance at code 15. Flatness at code 15 is 0.78 to
       1.56 dB (ff, -40 C, 1.71 V), and 0.86 dB at worst at the codes that
       the trim picks.
     - serious
     - Cfd and Cfg of 19.8 pF, a shunt bypass of 36 pF.
     - Open at ff's code 15, which no part picks.
   * - D4
     - The range step. The larger RL raised the low range's gain and gave a
       7.3 dB step at tt. Rlow and its switch moved it by under 1 dB.
     - serious
     - A range shunt from the drain to the held node in the low range.
     - Closed on the schematic: step_trimmed 8.89 to 9.08 dB.
   * - D5
     - The dB centre of the code. Equal conductance steps cannot put code 8
       at the dB centre of codes 0 and 15, since (G0 + 8g)^2 = G0 (G0 + 15g)
       has no solution with g above 0.
     - serious
     - The trim picks codes 8 (tt), 12 (ss) and 2 (ff) in the high range.
     - Accepted. The high range's covers are 0.68 and 0.88 dB.
   * - D6
     - Drain capacitance with the bleed (300 um PMOS). Flatness at code 0
       is 0.75 dB at ff and 1.77 dB at tt, 2.67 dB at ss, 85 C.
     - minor
     - None yet.
     - Open at code 0 outside ff, which only fast parts pick.

8 Review of the changed second design
=====================================

The bleed, the range shunt and the re-spaced trim changed the plan of the
second design. A reviewer who had only the specification and the changed
plan worked cases through it by hand and with single-device and
drain-branch decks of its own, with no run of the whole circuit. The table
gives each case with its answer on the built schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - G1
     - As the changed plan stated it, the array and shunt node sat at about
       1.2 V, where NMOS switches with their gates at the supply read
       0.72 Mohm at tt and 1.26 Gohm at ss, -40 C, 1.71 V, so neither the
       trim nor the range switch would work.
     - fatal as stated
     - None needed in the circuit. The plan's figure was wrong. vcm sits
       at 0.45 to 0.56 V over the corners, which leaves the switches more
       than 1.2 V of gate drive.
     - Operating points of the second design at tt, ss (85 C, 1.71 V) and
       ff (-40 C, 1.89 V), and the trim steps of the schematic run.
   * - G2
     - A resistive pull-up on the bleed's gate would stay connected in the
       high range and rob the bleed of 11 to 54 % of its current.
     - serious
     - Built as an NMOS pull-up gated by the filtered range line, off in
       the high range.
     - The bleed current of the operating points (3.6 mA at tt) and the
       low range's bleed current (3 to 112 uA).
   * - G3
     - The bleed's gate filter sets the range settling. To 1 % of the
       bleed current it takes 0.42, 0.66, 0.86 and 1.53 us with 1.8, 3.6,
       5.0 and 10 pF.
     - serious
     - 3.6 pF (two MIM units) with 20 kohm.
     - settle_range of the tran bench in the schematic run: 0.38 to 0.99 us,
       0.99 us at ss, 85 C, 1.89 V, over the 0.9 us aimed at. Open.
   * - G4
     - S11 at ss, code 8 is within 0.1 dB of -8 dB. The plan's corner
       figures held the bleed's gate at a fixed voltage, which at ff gives
       5.78 mA and half the output resistance of the planned mirror.
     - serious
     - The built schematic has the mirror, and its figures come from it.
       Trade the gain that ff gains back against a lower feedback base
       until S11 at ss, code 8 reaches -9 dB.
     - s11_high of the schematic run: -8.07 dB at ss, 85 C, 1.71 V. Open, as
       F3.
   * - G5
     - The 3 um diode finger against the bleed's 5 um fingers and their
       different Vsd give a ratio of 80 to 96, not 100. A mismatch run of
       the branch gave a drain sigma of 43 mV, which leaves about 0.03 V
       of bleed margin at 3 sigma at ss with low R, -40 C.
     - minor
     - The reference was raised to 57 uA to restore the bleed current. A
       5 um diode finger at 1:60 is not built yet.
     - Open. A mismatch run of the second design is not made.
   * - G6
     - The trim strips are res_high_po at 1 um, not a characterised width,
       and the kit's model reads about 300 ohm of head resistance a strip,
       so the base is 539 ohm and a shunt unit 1.33 kohm, not the plan's
       450 ohm and 1 kohm.
     - minor
     - The sizes are tuned on the kit's model, not on the plan's figures.
       The drawn first core already draws 1 um strips by hand.
     - The trim rows of the schematic run.

The reviewer found these parts sound: about 28.8 mW at tt; the bleed's
noise at 6 to 7.5 % of M1's drain noise, 0.1 to 0.2 dB of NF; 0.106 pF
more on the drain, about 0.03 dB at 2 GHz; the lowest drain at 0.87 V
(0.74 V at 3 sigma); 0.45 V across the bleed at ff, -40 C, 1.89 V against
a saturation voltage of 0.24 V; and 1.2 to 14 uA left in the bleed in the
low range.

9 The cases on the drawn second design
======================================

The second design was drawn, extracted and signed off. signoff/core.toml
ends SIGNOFF PASS, and the whole `signoff run signoff/mirga.toml` ends
SIGNOFF OPEN with the two settling rows pending. The table gives the state
of each case, with its figure from that run unless it names another.

.. list-table::
   :header-rows: 1
   :widths: 8 60 32

   * - ID
     - State on the extracted core
     - Covered by
   * - W1
     - nf_high 4.73 dB at worst (ff, 85 C, 1.71 V), 3.69 dB at tt. Met.
     - nf_high in CI
   * - W2
     - NF at the picked codes 4.24 dB at worst. Met.
     - nf_trimmed in CI
   * - W3
     - Flatness at the picked codes 1.24 dB at worst, S11 -10.38 dB. Met.
     - flatness_trimmed and s11_trimmed in CI
   * - W4
     - A vss mesh with ties on every side of the rings. The worst path from
       a ring to the core's vss pin is 0.90 ohm, figured from the drawn
       metal. Closed.
     - `make layout` prints it, tests/test_ground.py holds it under 1 ohm
   * - W5
     - Both settling times are taken against the operating point of each
       range. settle_power_up reads 1.88 us and settle_range 1.08 us at
       worst. Open.
     - settle_power_up and settle_range in CI, both pending
   * - W6
     - The pass sits in its own n-well tied to vcas. Closed.
     - Operating points of section 6
   * - W7
     - With 0.3 pF at rf_in and 0.5 nH more in the source return, the high
       range's S11 reaches -5.43 dB and the gain falls by 1.4 to 1.8 dB.
       The datasheet states the bonding that the rows hold with. Open for
       a package.
     - `make package`, doc/crossing.md section 4
   * - W8
     - Margins: gain_high_trimmed 0.28 dB, step_trimmed 0.20 dB, function
       0.17 dB, flatness_high 0.09 dB, trim covers 0.40 and 0.18 dB. Thin.
     - The rows in CI
   * - W9
     - The well junction's own check moves no figure by more than 0.016 dB
       at 0.1 pF, and the pending row has its 'tool:' reason. The junction
       of the wider follower was not measured.
     - `make well-junction`, doc/crossing.md section 5
   * - F1
     - nf_high 4.73 dB, 0.27 dB inside the limit, against the 0.3 dB asked.
       The budget at ff, 85 C, 1.71 V reads F - 1 of 1.44: M1 0.57, trim
       arrays 0.33, follower and sink 0.20, bleed 0.12, RL 0.05, the rest
       0.15.
     - The noise bench's budget
   * - F2
     - trim_cover_high 0.40 dB at ff and 1.29 dB at ss. Closed.
     - trim_cover_high in CI
   * - F3
     - s11_high -9.92 dB, s11_low -9.97 dB at code 8, -10.38 dB at the
       picked codes. Met, with -10 dB missed by under 0.1 dB.
     - s11_high, s11_low and s11_trimmed in CI
   * - F4
     - With every control pin driven through 2 kohm, S11 reads -9.92 dB and
       the gain moves by 0.0001 dB at most. Closed.
     - control_s11 and control_gain_shift in CI
   * - D1
     - The drain's operating point is 0.89 V at ss, 85 C, 1.71 V, the
       lowest over the CI points in the tran bench. Closed.
     - The tran bench
   * - D2, D3, D6
     - Flatness at code 8 is 1.41 dB at worst and 1.24 dB at the picked
       codes. Codes 0 and 15 were not judged on the extracted core.
     - flatness_high and flatness_trimmed in CI
   * - D4
     - step_trimmed 8.93 to 9.30 dB, with the range shunt. Closed.
     - step_trimmed in CI
   * - D5
     - The trim picks codes 6 (tt), 10 (ss) and 1 (ff) in the high range.
       Accepted.
     - trim bench
   * - G1 to G6
     - G2 to G5 are built as section 8 gives. G3's settling is open with
       W5. G6: the trim strips of 1 um are drawn by hand and match in LVS.
     - As in section 8
   * - L1
     - The coils' loss is a fixed series resistance, a Q of 8 at 1 GHz. A
       loss falling more slowly toward 0.3 GHz fails flatness_high; a Q of
       8 to 2 GHz fails nf_high.
     - Datasheet sections 1 and 3

