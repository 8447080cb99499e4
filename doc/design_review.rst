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
       corner in CI (worst 1.20 dB, -11.98 dB and -9.09 dB).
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
     - model_agreement. Not yet run, because the model is not built.
   * - R4
     - tt, range change. Rgb of 10 kohm and 50 kohm hold resistors with
       30 pF blocks settle in 5 to 12 us.
     - serious
     - Rgb of 2 kohm, hold resistors of 3.5 kohm and Cfg of 20 pF.
     - tran bench, which prints the settling time after power-up and
       after the range change, held by the project rows settle_power_up
       and settle_range. Run at every corner in CI. The range change
       settles within 1 us. Power-up takes up to 1.33 us and is listed in
       signoff/pending.
   * - R5
     - ss, 1.71 V, 85 C, high R. PTAT current and the positive TC of
       res_high_po put the drain 0.15 V above the edge of M2.
     - serious
     - M1 near gm/Id 15 in the high range.
     - Row function at ss in CI, met at 2.1 dB. The drain voltage there
       was not recorded, and the -20 dBm tran runs at that corner and at
       the ff, high R crossing are not yet run.
   * - R6
     - Low range, tt. With the input matched the shunt feedback gives only
       1 to 2 dB of IIP3, so M1 at gm/Id 12 to 15 misses 0 dBm.
     - serious
     - The range switch turns M1b off and the bias raises the current
       density of M1a to gm/Id 9 to 10.
     - iip3_low from the model and a transistor two-tone sweep. Not yet
       run, because the model is not built.
   * - R7
     - Codes 0 and 1 of the high range give Rin of 108 to 122 ohm, so
       S11 at the codes that the crossed corners pick is -6.8 to -7.8 dB.
     - serious
     - Code 8 centred in dB. The trim bench prints S11 at the picked codes
       and the project row s11_trimmed holds it at -8 dB.
     - Row s11_trimmed in CI. It misses at ff with low R (-6.63 dB at
       code 3) and is listed in signoff/pending. The crossing run is not
       yet made.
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
     - Large-signal tran at -20 dBm in the low range. Not yet run.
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
     - trim_cover_high and trim_cover_low at ss and ff in CI. The
       crossing rows wait for the crossing run, which is listed in
       signoff/pending.
