* ==========================================================================
* trim_array.spice
* Feedback and drain-shunt trim arrays
* ==========================================================================

* ------------------------------------------------------------------------
* Unit strip and switch
* ------------------------------------------------------------------------
* The switch sits at the held end of its strip (gate_end for the feedback,
* the bypassed shunt node for the shunt). Its two inner diffusions face
* that end and its three outer ones the strip, so an off unit hangs its
* diffusion behind the strip's resistance.
.subckt trim_unit strip_end switch_end bit vss
+ width=1 length=40.8 switch_width=4.5
XRstrip  strip_end inner vss sky130_fd_pr__res_high_po w={width} l={length}
XMswitch switch_end bit  inner vss sky130_fd_pr__nfet_01v8 l=0.15 w={switch_width} nf=4
+ ad={0.29*switch_width/2}  as={0.29*switch_width*3/4}
+ pd={switch_width+1.16}    ps={1.5*switch_width+1.74}
.ends trim_unit

* ------------------------------------------------------------------------
* Feedback and shunt units on one bit
* ------------------------------------------------------------------------
* Each code step adds conductance in the feedback and at the drain
* together, so the gain falls while Rin stays near 50 ohm.
.subckt trim_pair drain_end gate_end shunt bit vss
Xfeedback drain_end gate_end bit vss trim_unit length=38 switch_width=4.5
Xshunt    drain_end shunt    bit vss trim_unit length=1.8 switch_width=18
.ends trim_pair

* ------------------------------------------------------------------------
* Arrays
* ------------------------------------------------------------------------
.subckt trim_array drain_end gate_end shunt vcm trim0 trim1 trim2 trim3 vss

* Strip sizes
.param base_width  = 1
.param base_length = 5.0
.param hold_width  = 1
.param hold_length = 9.6

* Feedback base, four strips in parallel
XRbase1  drain_end gate_end vss sky130_fd_pr__res_high_po w={base_width} l={base_length}
XRbase2  drain_end gate_end vss sky130_fd_pr__res_high_po w={base_width} l={base_length}
XRbase3  drain_end gate_end vss sky130_fd_pr__res_high_po w={base_width} l={base_length}
XRbase4  drain_end gate_end vss sky130_fd_pr__res_high_po w={base_width} l={base_length}

* Bit 0
Xpair0   drain_end gate_end shunt bit0 vss trim_pair

* Bit 1
Xpair1a  drain_end gate_end shunt bit1 vss trim_pair
Xpair1b  drain_end gate_end shunt bit1 vss trim_pair

* Bit 2
Xpair2a  drain_end gate_end shunt bit2 vss trim_pair
Xpair2b  drain_end gate_end shunt bit2 vss trim_pair
Xpair2c  drain_end gate_end shunt bit2 vss trim_pair
Xpair2d  drain_end gate_end shunt bit2 vss trim_pair

* Bit 3
Xpair3a  drain_end gate_end shunt bit3 vss trim_pair
Xpair3b  drain_end gate_end shunt bit3 vss trim_pair
Xpair3c  drain_end gate_end shunt bit3 vss trim_pair
Xpair3d  drain_end gate_end shunt bit3 vss trim_pair
Xpair3e  drain_end gate_end shunt bit3 vss trim_pair
Xpair3f  drain_end gate_end shunt bit3 vss trim_pair
Xpair3g  drain_end gate_end shunt bit3 vss trim_pair
Xpair3h  drain_end gate_end shunt bit3 vss trim_pair

* Holds to vcm, about 3.5 kohm each
XRhold_drain  drain_end vcm vss sky130_fd_pr__res_high_po w={hold_width} l={hold_length}
XRhold_gate   gate_end  vcm vss sky130_fd_pr__res_high_po w={hold_width} l={hold_length}
XRhold_shunt  shunt     vcm vss sky130_fd_pr__res_high_po w={hold_width} l={hold_length}

* Shunt bypass 36 pF, 15 ohm at 0.3 GHz, bottom plates on vss
XCshunt1  shunt vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCshunt2  shunt vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCshunt3  shunt vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCshunt4  shunt vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCshunt5  shunt vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCshunt6  shunt vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCshunt7  shunt vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCshunt8  shunt vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCshunt9  shunt vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCshunt10 shunt vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCshunt11 shunt vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCshunt12 shunt vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCshunt13 shunt vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCshunt14 shunt vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCshunt15 shunt vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCshunt16 shunt vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCshunt17 shunt vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCshunt18 shunt vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCshunt19 shunt vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCshunt20 shunt vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ------------------------------------------------------------------------
* Trim lines
* ------------------------------------------------------------------------
* Every bit drives a feedback switch, whose channel sits at the gate, and a
* shunt switch on the drain side. Each line is filtered inside the core so
* that a host that drives the pin through its own resistance cannot couple
* the drain to the gate through the line.
XRline0  trim0 bit0 vss sky130_fd_pr__res_high_po_1p41 l=21
XRline1  trim1 bit1 vss sky130_fd_pr__res_high_po_1p41 l=21
XRline2  trim2 bit2 vss sky130_fd_pr__res_high_po_1p41 l=21
XRline3  trim3 bit3 vss sky130_fd_pr__res_high_po_1p41 l=21
XCline0a bit0 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCline0b bit0 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCline0c bit0 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCline1a bit1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCline1b bit1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCline1c bit1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCline2a bit2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCline2b bit2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCline2c bit2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCline3a bit3 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCline3b bit3 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCline3c bit3 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends trim_array
