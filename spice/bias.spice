* ==========================================================================
* bias.spice
* Reference mirror and bias levels
* ==========================================================================

.subckt mirga_bias iref low_gain vgate vcas vcm vfollow vsink vbleed vdd vss

* --------------------------------------------------------------------------
* Reference and PMOS mirror
* --------------------------------------------------------------------------
* The iref pin is itself the sink replica, so the reference costs no supply
* current and vsink is its gate voltage. The series resistor and the core's
* bypass filter the diode's noise, which Ms would otherwise copy 60 times.
* Every branch is forced from iref, so the block has no zero-current state
* and needs no start-up circuit.

xref       iref        iref       vss         vss  sky130_fd_pr__nfet_01v8     l=0.5   w=3.33  nf=1   ad=0.966  as=0.966  pd=7.24   ps=7.24   $ Ms / 60
xr_sink    iref        vsink      vss              sky130_fd_pr__res_high_po   w=0.35  l=19.1                                                 $ 20 kohm, 40 ns with 2 pF
xmirror    pbias       iref       vss         vss  sky130_fd_pr__nfet_01v8     l=0.5   w=3.33  nf=1   ad=0.966  as=0.966  pd=7.24   ps=7.24   $ copy of xref

* Bleed reference, 111 uA into one 5 um finger of the bleed's length and
* width, 1/60 of the bleed, so both sit in the same model bin.
xmirror_bleed vbleed   iref       vss         vss  sky130_fd_pr__nfet_01v8     l=0.5   w=3.7   nf=1   ad=1.073  as=1.073  pd=7.98   ps=7.98   $ 1.11 of xref
xp_bleed   vbleed      vbleed     vdd         vdd  sky130_fd_pr__pfet_01v8     l=0.35  w=5     nf=1   ad=1.45   as=1.45   pd=10.58  ps=10.58  $ bleed / 60

* PMOS units of 10 um at 10 uA
xp_ref     pbias       pbias      vdd         vdd  sky130_fd_pr__pfet_01v8     l=1     w=100   nf=10  ad=29     as=29     pd=105.8  ps=125.8  $ 10 units
xp_rep     vcas        pbias      vdd         vdd  sky130_fd_pr__pfet_01v8     l=1     w=300   nf=30  ad=87     as=87     pd=333.5  ps=333.5  $ 30 units
xp_fol     vfollow     pbias      vdd         vdd  sky130_fd_pr__pfet_01v8     l=1     w=150   nf=15  ad=43.5   as=43.5   pd=168.7  ps=168.7  $ 15 units
xp_cm      cm_drive    pbias      vdd         vdd  sky130_fd_pr__pfet_01v8     l=1     w=40    nf=4   ad=11.6   as=11.6   pd=42.32  ps=62.32  $ 4 units

* --------------------------------------------------------------------------
* M1 and M2 replica
* --------------------------------------------------------------------------
* Sections keep the 5 um fingers of the core, because narrower fingers miss
* its current density by up to 60 % at the cold corners. In the high range
* all four fingers carry the 300 uA, which gives 11.4 mA in M1 (168 fingers)
* at tt. In the low range section c is turned off through its cascode, so a
* and b carry it at twice the density and M1a alone draws about 6.7 mA.
* The resistor lifts vcas above vgate by about 0.3 V, which puts the M1
* drain near 0.27 V. Note that vcas must carry no DC current. Its source
* impedance is about 1.8 kohm, and whatever it supplies comes out of the
* replica's current.

xr_shift   vcas        vgate      vss              sky130_fd_pr__res_high_po   w=1     l=2.4                                                  $ 1.1 kohm
xr2a       vgate       vcas       junction_a  vss  sky130_fd_pr__nfet_01v8     l=0.15  w=5     nf=1   ad=1.45   as=1.45   pd=10.58  ps=10.58  $ M2a / 32
xr2b       vgate       vcas       junction_b  vss  sky130_fd_pr__nfet_01v8     l=0.15  w=5     nf=1   ad=1.45   as=1.45   pd=10.58  ps=10.58
xr2c       vgate       cascode_c  junction_c  vss  sky130_fd_pr__nfet_01v8     l=0.15  w=5     nf=1   ad=1.45   as=1.45   pd=10.58  ps=10.58
xr1a       junction_a  vgate      vss         vss  sky130_fd_pr__nfet_01v8     l=0.15  w=5     nf=1   ad=1.45   as=1.45   pd=10.58  ps=10.58  $ M1a / 32
xr1b       junction_b  vgate      vss         vss  sky130_fd_pr__nfet_01v8     l=0.15  w=5     nf=1   ad=1.45   as=1.45   pd=10.58  ps=10.58  $ M1b / 80, on in both ranges
xr1c       junction_c  vgate      vss         vss  sky130_fd_pr__nfet_01v8     l=0.15  w=10    nf=2   ad=1.45   as=2.9    pd=10.58  ps=21.16  $ M1b / 40, high range only

* Range switch of section c
xcas_on    cascode_c   low_gain   vcas        vdd  sky130_fd_pr__pfet_01v8     l=0.15  w=1     nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58   $ passes vcas near 1.2 V
xcas_off   cascode_c   low_gain   vss         vss  sky130_fd_pr__nfet_01v8     l=0.15  w=1     nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58

* --------------------------------------------------------------------------
* Follower gate level
* --------------------------------------------------------------------------
* A copy of Mf at the core's current density, with its body tied to its
* source in a deep n-well as in the core, sits on 3.33 kohm, so the
* follower source rests near 0.5 V. The PTAT current and the resistor's
* positive TC raise it when hot, where the sink's Vdsat is largest.
* Note that xp_fol has only about 0.17 V across it at 1.71 V and 85 C. It
* leaves saturation there and delivers about 10 % less, which lowers the
* follower source by about 50 mV, still 0.23 V above the sink's Vdsat.

xrep_fol   vfollow     vfollow    follow_tap  follow_tap  sky130_fd_pr__nfet_01v8     l=0.15  w=15    nf=3   ad=2.9    as=2.9    pd=21.16  ps=21.16  $ Mf / 40
xr_tap     follow_tap  vss        vss              sky130_fd_pr__res_high_po   w=1     l=9.1                                                  $ 3.33 kohm

* --------------------------------------------------------------------------
* Trim array level
* --------------------------------------------------------------------------
* The array must shed the charge that the drain pushes through Cfd at
* power-up and at a range change, so vcm is held by a flipped follower,
* which sinks far more than its 40 uA bias. The level follows a supply
* divider, which keeps the trim switches' gate drive above 1.2 V.

xr_cm_top  vdd         cm_bias    vss              sky130_fd_pr__res_high_po   w=0.35  l=25.2                                                 $ 26 kohm
xcm_level  cm_bias     cm_bias    cm_tap      vss  sky130_fd_pr__nfet_01v8     l=0.5   w=5     nf=1   ad=1.45   as=1.45   pd=10.58  ps=10.58  $ replica of xcm_fol
xr_cm_bot  cm_tap      vss        vss              sky130_fd_pr__res_high_po   w=0.35  l=28.2                                                 $ 29 kohm

xcm_fol    cm_drive    cm_bias    vcm         vss  sky130_fd_pr__nfet_01v8     l=0.5   w=10    nf=2   ad=2.9    as=2.9    pd=11.16  ps=21.16  $ twice xcm_level
xcm_sink   vcm         cm_drive   vss         vss  sky130_fd_pr__nfet_01v8     l=1     w=2     nf=1   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ gate near 1 V
xc_cm      cm_drive    vss                         sky130_fd_pr__cap_mim_m3_1  w=22.4  l=22.4                                                 $ 1 pF, loop damping

* --------------------------------------------------------------------------
* Estimated wire loads
* --------------------------------------------------------------------------
* The block is not drawn yet. These stand for the routes to the core's bias
* pins and for the long gate lines of the mirror and the range switch.

cw_vgate    vgate      vss  10f
cw_vcas     vcas       vss  10f
cw_vcm      vcm        vss  10f
cw_vfollow  vfollow    vss  10f
cw_vsink    vsink      vss  10f
cw_pbias    pbias      vss  15f
cw_cascode  cascode_c  vss  5f

.ends mirga_bias
