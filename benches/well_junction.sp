* MIRGA S-parameters with the follower's well junction
* ==========================================================================
* well_junction.sp
* S-parameters with the follower's well junction added
* ==========================================================================
* Magic leaves out the junction between the follower's p-well, tied to its
* source, and the deep n-well, tied to vdd. It is added here as a fixed
* capacitance on the extracted follower source, reached by its flattened
* name, so this deck runs on the extracted core only. 0.1 pF is the
* junction of the drawn well at zero bias.

.param well_capacitance = 0.1p
Cwell   xdut.xcore.xbuffer_follow_source vdd {well_capacitance}
.include sparam.sp
