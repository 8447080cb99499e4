* MIRGA core S-parameters with the bias schematic
* ==========================================================================
* core_sparam.sp
* S-parameters of the drawn core, bias from its schematic
* ==========================================================================
* The drawn core is the one listed cell here, so the bias block comes from
* its schematic and the coils from the top cell.

.include ../spice/bias.spice
.include sparam.sp
