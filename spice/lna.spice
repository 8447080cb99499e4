* ==========================================================================
* lna.spice
* Shunt-feedback cascode LNA with range switch
* ==========================================================================
* The trim array sits outside this block between feedback_drain and
* feedback_gate, so both feedback nodes are ports. Every MIM is the drawn
* 30 x 30 um unit (1.8 pF), repeated, because LVS compares MIM sizes. The
* block is drawn, so its wire and plate loads come from extraction.

.subckt lna in src drain feedback_drain feedback_gate low_gain vgate vcas vdd vss

* ------------------------------------------------------------------------
* Input coupling and gate bias
* ------------------------------------------------------------------------
* Cin 39.6 pF, 13 ohm at 0.3 GHz, bottom plates on the pin side
XCin1   gate  in             sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCin2   gate  in             sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCin3   gate  in             sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCin4   gate  in             sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCin5   gate  in             sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCin6   gate  in             sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCin7   gate  in             sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCin8   gate  in             sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCin9   gate  in             sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCin10  gate  in             sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCin11  gate  in             sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCin12  gate  in             sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCin13  gate  in             sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCin14  gate  in             sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCin15  gate  in             sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCin16  gate  in             sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCin17  gate  in             sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCin18  gate  in             sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCin19  gate  in             sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCin20  gate  in             sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCin21  gate  in             sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCin22  gate  in             sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* Rgb 2 kohm, a 0.15 us mode with Cin and Cfg
XRgb    gate  vgate  vss sky130_fd_pr__res_high_po_1p41 l=7.49

* ------------------------------------------------------------------------
* Input devices
* ------------------------------------------------------------------------
* M1a, about 30 % of M1, alone in the low range
XM1a    mid_a gate   src   vss sky130_fd_pr__nfet_01v8 l=0.15 w=160 nf=32
+ ad=23.2  as=24.65 pd=169.28 ps=179.86
* M1b, turned off through its cascode in the low range
XM1b    mid_b gate   src   vss sky130_fd_pr__nfet_01v8 l=0.15 w=400 nf=80
+ ad=58  as=59.45 pd=423.2 ps=433.78

* ------------------------------------------------------------------------
* Cascodes and M2b gate selector
* ------------------------------------------------------------------------
* M2b at half the width of M1b, because its drain junction sets the drain
* pole. M2a keeps the width of M1a, as it carries all of the low-range current.
XM2a    drain vcas   mid_a vss sky130_fd_pr__nfet_01v8 l=0.15 w=160 nf=32
+ ad=23.2  as=24.65 pd=169.28 ps=179.86
XM2b    drain gate_b mid_b vss sky130_fd_pr__nfet_01v8 l=0.15 w=200 nf=40
+ ad=29  as=30.45 pd=211.6 ps=222.18
* Pass and pull-down, no DC load on vcas. The pass sees a gate drive of only
* vcas (about 1 V) against a cold PMOS threshold near 1 V, so it is wide to
* charge Csel within the power-up window.
XMpass  gate_b low_gain vcas vdd sky130_fd_pr__pfet_01v8 l=0.15 w=40 nf=8
+ ad=5.8   as=7.25  pd=42.32  ps=52.9
XMsel   gate_b low_gain vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1
+ ad=0.58  as=0.58  pd=4.58   ps=4.58
XCsel   gate_b vss   sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ------------------------------------------------------------------------
* Load
* ------------------------------------------------------------------------
* RL 150 ohm, 0.72 V drop at 4.8 mA
XRL     vdd   drain  vss sky130_fd_pr__res_high_po_5p73 l=1.36

* ------------------------------------------------------------------------
* Feedback DC blocks and low-range resistor
* ------------------------------------------------------------------------
* Cfd 10.8 pF, because its plates load the drain pole
XCfd1   drain feedback_drain sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfd2   drain feedback_drain sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfd3   drain feedback_drain sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfd4   drain feedback_drain sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfd5   drain feedback_drain sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfd6   drain feedback_drain sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* Cfg 19.8 pF, 27 ohm beside Rf at 0.3 GHz
XCfg1   gate  feedback_gate  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfg2   gate  feedback_gate  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfg3   gate  feedback_gate  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfg4   gate  feedback_gate  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfg5   gate  feedback_gate  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfg6   gate  feedback_gate  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfg7   gate  feedback_gate  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfg8   gate  feedback_gate  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfg9   gate  feedback_gate  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfg10  gate  feedback_gate  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfg11  gate  feedback_gate  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* Rlow about 350 ohm with its switch, in parallel with the array
XRlow   feedback_drain low_mid vss sky130_fd_pr__res_high_po_2p85 l=1.9
XMlow   low_mid low_gain feedback_gate vss sky130_fd_pr__nfet_01v8 l=0.15 w=50 nf=10
+ ad=7.25  as=8.7   pd=52.9   ps=63.48

* ------------------------------------------------------------------------
* Bias bypass
* ------------------------------------------------------------------------
XCvcas  vcas  vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCvgate vgate vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends lna
