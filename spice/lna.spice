* ==========================================================================
* lna.spice
* Cascode LNA with range switch
* ==========================================================================
* The trim array sits outside this block between feedback_drain and
* feedback_gate, so both feedback nodes are ports. Every MIM is the drawn
* 30 x 30 um unit (1.8 pF), repeated, because LVS compares MIM sizes.

.subckt lna in src drain feedback_drain feedback_gate shunt low_gain vgate vcas vbleed vdd vss

* ------------------------------------------------------------------------
* Input coupling and gate bias
* ------------------------------------------------------------------------
* Cin 30.6 pF, 17 ohm at 0.3 GHz, bottom plates on the pin side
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
* Rgb 2 kohm, a 0.15 us mode with Cin and Cfg
XRgb    gate  vgate  vss sky130_fd_pr__res_high_po_1p41 l=7.49

* ------------------------------------------------------------------------
* Input devices
* ------------------------------------------------------------------------
* M1a, 2/7 of M1, alone in the low range
XM1a    mid_a gate   src   vss sky130_fd_pr__nfet_01v8 l=0.15 w=240 nf=48
+ ad=34.8  as=36.25 pd=253.92 ps=264.5
* M1b, turned off through its cascode in the low range
XM1b    mid_b gate   src   vss sky130_fd_pr__nfet_01v8 l=0.15 w=600 nf=120
+ ad=87    as=88.45 pd=634.8  ps=645.38

* ------------------------------------------------------------------------
* Cascodes and M2b gate selector
* ------------------------------------------------------------------------
* M2b at half the width of M1b, because its drain junction sets the drain
* pole. M2a keeps the width of M1a, as it carries all of the low-range current.
XM2a    drain vcas   mid_a vss sky130_fd_pr__nfet_01v8 l=0.15 w=240 nf=48
+ ad=34.8  as=36.25 pd=253.92 ps=264.5
XM2b    drain gate_b mid_b vss sky130_fd_pr__nfet_01v8 l=0.15 w=300 nf=60
+ ad=43.5  as=44.95 pd=317.4  ps=328
* Pass and pull-down, no DC load on vcas. The pass has its own n-well on
* vcas, so its threshold carries no body effect and it still conducts at
* ss, -40 C, 1.71 V with a gate drive of only vcas (about 1 V).
XMpass  gate_b range   vcas vcas sky130_fd_pr__pfet_01v8 l=0.15 w=40 nf=8
+ ad=5.8   as=7.25  pd=42.32  ps=52.9
XMsel   gate_b range   vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1
+ ad=0.58  as=0.58  pd=4.58   ps=4.58
XCsel   gate_b vss   sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ------------------------------------------------------------------------
* Load
* ------------------------------------------------------------------------
* RL 107 ohm in two strips, 0.61 V drop at tt, where the bleed leaves it
* 5.7 of M1's 11.4 mA. gm RL, not Rf, caps the gain of code 0.
XRL1    vdd   drain  vss sky130_fd_pr__res_high_po_5p73 l=2.5
XRL2    vdd   drain  vss sky130_fd_pr__res_high_po_5p73 l=2.5

* ------------------------------------------------------------------------
* Bleed
* ------------------------------------------------------------------------
* The bleed carries about half of M1's high-range current as 60 times the
* bias block's diode. Its gate line is filtered to 2.2 MHz, so the diode's
* noise is not copied into the drain.
XMbleed     drain      bleed_gate vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=300 nf=60
+ ad=43.5  as=44.95 pd=317.4  ps=328
XRbleed     vbleed     bleed_gate vss sky130_fd_pr__res_high_po_0p35 l=19.1
XCbleed1    bleed_gate vdd        sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbleed2    bleed_gate vdd        sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* Bleed off in the low range, where M1a alone carries 2.8 mA. The pull-up
* lifts the gate to 0.8 to 0.9 V below vdd, where the bleed passes at
* most about 0.1 mA.
XMbleed_off vdd        range      bleed_gate vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1
+ ad=0.58  as=0.58  pd=4.58   ps=4.58

* ------------------------------------------------------------------------
* Feedback DC blocks and low-range resistor
* ------------------------------------------------------------------------
* Cfd 19.8 pF, in series with the shunt, bottom plates on the array side
XCfd1   drain feedback_drain sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfd2   drain feedback_drain sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfd3   drain feedback_drain sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfd4   drain feedback_drain sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfd5   drain feedback_drain sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfd6   drain feedback_drain sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfd7   drain feedback_drain sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfd8   drain feedback_drain sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfd9   drain feedback_drain sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfd10  drain feedback_drain sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfd11  drain feedback_drain sky130_fd_pr__cap_mim_m3_1 w=30 l=30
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
* Rlow and its switch, in parallel with the array. The 5.73 um strip keeps
* its head resistance low.
XRlow   feedback_drain low_mid vss sky130_fd_pr__res_high_po_5p73 l=2.4
XMlow   low_mid range    feedback_gate vss sky130_fd_pr__nfet_01v8 l=0.15 w=50 nf=10
+ ad=7.25  as=8.7   pd=52.9   ps=63.48
* Range shunt, a short strip and its switch from the drain to the held
* shunt node. It lowers the low range's gain, which the larger RL raised,
* while Rin stays matched. Its length centres the low range's trim between
* ss and ff on the extracted core.
XRshunt_low feedback_drain shunt_mid vss sky130_fd_pr__res_high_po_2p85 l=1.0
XMshunt_low shunt_mid      range     shunt vss sky130_fd_pr__nfet_01v8 l=0.15 w=120 nf=24
+ ad=17.4  as=18.85 pd=126.96 ps=137.54

* ------------------------------------------------------------------------
* Range line
* ------------------------------------------------------------------------
* Filtered inside the core, as the trim lines are, so that a host that
* drives low_gain through its own resistance leaves the line grounded at RF.
XRrange   low_gain range vss sky130_fd_pr__res_high_po_1p41 l=21
XCrange1  range    vss   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCrange2  range    vss   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCrange3  range    vss   sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ------------------------------------------------------------------------
* Bias bypass
* ------------------------------------------------------------------------
XCvcas  vcas  vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCvgate vgate vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends lna
