* ==========================================================================
* buffer.spice
* Source follower into the 100 ohm load
* ==========================================================================

.subckt buffer drain rf_out vfollow vsink vdd vss

* ------------------------------------------------------------------------
* Follower input
* ------------------------------------------------------------------------
* Cc 4 pF with 10 kohm, corner at 4 MHz
XCc     drain follow_gate sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
XRfg    follow_gate vfollow vss sky130_fd_pr__res_high_po w=1 l=30

* ------------------------------------------------------------------------
* Follower and sink
* ------------------------------------------------------------------------
* Mf at 6 mA, gm near 60 mS into 100 ohm. Its p-well sits in a deep
* n-well, tied to the source, which removes the body factor from Af.
XMf     vdd   follow_gate follow_source follow_source sky130_fd_pr__nfet_01v8 l=0.15 w=200 nf=40
+ ad=29    as=30.45 pd=211.6  ps=222.18
* Ms long, so its noise current stays small
XMs     follow_source vsink vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=200 nf=40
+ ad=29    as=30.45 pd=211.6  ps=222.18

* ------------------------------------------------------------------------
* Output coupling
* ------------------------------------------------------------------------
* Cout 30 pF, 18 ohm into 100 ohm at 0.3 GHz
XCout   follow_source rf_out sky130_fd_pr__cap_mim_m3_1 w=122.5 l=122.5

* ------------------------------------------------------------------------
* Bias bypass and estimated wire loads
* ------------------------------------------------------------------------
XCvfollow vfollow vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCvsink   vsink   vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* Follower source to Cout and the output pin, about 100 um, and the
* p-well to deep n-well junction of Mf, which the model does not carry
Cwire_source follow_source vss 30f
Cwell_follow follow_source vss 0.1p
Cwire_follow follow_gate   vss 15f
.ends buffer
