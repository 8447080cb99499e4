* ==========================================================================
* trim_array.spice
* Binary res_high_po trim array for the LNA feedback
* ==========================================================================

* ------------------------------------------------------------------------
* Unit strip and switch
* ------------------------------------------------------------------------
* The switch is on the gate-side end. Its two inner diffusions face
* gate_end and its three outer ones the strip, so an off unit loads the
* LNA gate least. A switch width of 18 um keeps Ron near 4 % of the strip
* at ss, 1.71 V and 85 C, with low resistors included.
.subckt trim_unit drain_end gate_end bit vss
+ width=1 length=7.1 switch_width=18
XRstrip  drain_end inner vss sky130_fd_pr__res_high_po w={width} l={length}
XMswitch gate_end  bit   inner vss sky130_fd_pr__nfet_01v8 l=0.15 w={switch_width} nf=4
+ ad={0.29*switch_width/2}  as={0.29*switch_width*3/4}
+ pd={switch_width+1.16}    ps={1.5*switch_width+1.74}
.ends trim_unit

* ------------------------------------------------------------------------
* Array
* ------------------------------------------------------------------------
* The usable signal swing on the array is about 0.25 V peak around vcm.
.subckt trim_array drain_end gate_end vcm trim0 trim1 trim2 trim3 vss

* Strip sizes
* base_length moves Rf at code 0, and length in trim_unit moves the step and so Rf at code 15.
.param base_width  = 1
.param base_length = 48.1
.param hold_width  = 1
.param hold_length = 9.6

* Base, four strips of the unit width in parallel
XRbase1  drain_end gate_end vss sky130_fd_pr__res_high_po w={base_width} l={base_length}
XRbase2  drain_end gate_end vss sky130_fd_pr__res_high_po w={base_width} l={base_length}
XRbase3  drain_end gate_end vss sky130_fd_pr__res_high_po w={base_width} l={base_length}
XRbase4  drain_end gate_end vss sky130_fd_pr__res_high_po w={base_width} l={base_length}

* Bit 0
Xunit0   drain_end gate_end trim0 vss trim_unit

* Bit 1
Xunit1a  drain_end gate_end trim1 vss trim_unit
Xunit1b  drain_end gate_end trim1 vss trim_unit

* Bit 2
Xunit2a  drain_end gate_end trim2 vss trim_unit
Xunit2b  drain_end gate_end trim2 vss trim_unit
Xunit2c  drain_end gate_end trim2 vss trim_unit
Xunit2d  drain_end gate_end trim2 vss trim_unit

* Bit 3
Xunit3a  drain_end gate_end trim3 vss trim_unit
Xunit3b  drain_end gate_end trim3 vss trim_unit
Xunit3c  drain_end gate_end trim3 vss trim_unit
Xunit3d  drain_end gate_end trim3 vss trim_unit
Xunit3e  drain_end gate_end trim3 vss trim_unit
Xunit3f  drain_end gate_end trim3 vss trim_unit
Xunit3g  drain_end gate_end trim3 vss trim_unit
Xunit3h  drain_end gate_end trim3 vss trim_unit

* Hold to vcm, about 3.5 kohm each
XRhold_drain  drain_end vcm vss sky130_fd_pr__res_high_po w={hold_width} l={hold_length}
XRhold_gate   gate_end  vcm vss sky130_fd_pr__res_high_po w={hold_width} l={hold_length}

.ends trim_array
