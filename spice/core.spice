* ==========================================================================
* core.spice
* Core: LNA, trim arrays and buffer
* ==========================================================================

.include lna.spice
.include trim_array.spice
.include buffer.spice

.subckt mirga_core in src rf_out low_gain trim0 trim1 trim2 trim3
+ vgate vcas vcm vfollow vsink vbleed vdd vss
Xlna    in src drain feedback_drain feedback_gate shunt low_gain vgate vcas vbleed vdd vss lna
Xtrim   feedback_drain feedback_gate shunt vcm trim0 trim1 trim2 trim3 vss trim_array
Xbuffer drain rf_out vfollow vsink vdd vss buffer
XCvcm   vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends mirga_core
