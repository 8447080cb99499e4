* ==========================================================================
* buffer.spice
* Source follower into 100 ohm
* ==========================================================================

.subckt buffer drain rf_out vfollow vsink vdd vss

* ------------------------------------------------------------------------
* Follower input
* ------------------------------------------------------------------------
* Cc 3.6 pF with 10 kohm, corner at 4 MHz. Every MIM is built from the
* drawn 30 x 30 um unit, repeated as instances.
XCc1    drain follow_gate sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCc2    drain follow_gate sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* Rfg at a width the kit's generator draws, its length set for the
* 10.12 kohm of a 1 x 30 um strip at tt and 27 C
XRfg    follow_gate vfollow vss sky130_fd_pr__res_high_po_1p41 l=42.75

* ------------------------------------------------------------------------
* Follower and sink
* ------------------------------------------------------------------------
* Mf at 6 mA and 10 uA/um, gm near 100 mS into 100 ohm. Its p-well sits
* in a deep n-well, tied to the source, which removes the body factor
* from Af.
XMf     vdd   follow_gate follow_source follow_source sky130_fd_pr__nfet_01v8 l=0.15 w=600 nf=120
+ ad=87    as=88.45 pd=634.8  ps=645.38
* Ms long, so its noise current stays small
XMs     follow_source vsink vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=200 nf=40
+ ad=29    as=30.45 pd=211.6  ps=222.18

* ------------------------------------------------------------------------
* Output coupling
* ------------------------------------------------------------------------
* Cout 30.6 pF, 17 ohm into 100 ohm at 0.3 GHz, bottom plates on the
* follower source
XCout1  rf_out follow_source sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCout2  rf_out follow_source sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCout3  rf_out follow_source sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCout4  rf_out follow_source sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCout5  rf_out follow_source sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCout6  rf_out follow_source sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCout7  rf_out follow_source sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCout8  rf_out follow_source sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCout9  rf_out follow_source sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCout10 rf_out follow_source sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCout11 rf_out follow_source sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCout12 rf_out follow_source sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCout13 rf_out follow_source sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCout14 rf_out follow_source sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCout15 rf_out follow_source sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCout16 rf_out follow_source sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCout17 rf_out follow_source sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ------------------------------------------------------------------------
* Bias bypass
* ------------------------------------------------------------------------
XCvfollow vfollow vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCvsink   vsink   vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends buffer
