* ==========================================================================
* mirga.spice
* MIRGA top: core, bias and coils
* ==========================================================================
* The decks include this file. The cells mirga_core and mirga_bias come
* from their own files through the signoff configuration.

.include coils.spice

* package, none by default
.param pad_capacitance = 0 src_bond_inductance = 0

.subckt mirga rf_in rf_out low_gain trim0 trim1 trim2 trim3 iref vdd vss
Xcore   in src rf_out low_gain trim0 trim1 trim2 trim3
+ vgate vcas vcm vfollow vsink vbleed vdd vss mirga_core
Xbias   iref low_gain vgate vcas vcm vfollow vsink vbleed vdd vss mirga_bias
* Lg 2.8 nH, sized with the loop phase and the MIM plates on the input
Xlg     rf_in in  coil inductance=2.8n
* Ls 0.45 nH, the whole source return while the bond below is 0
Xls     src   src_bond coil inductance=0.45n
* Pad at rf_in and a bond wire in the source return, both set only by
* package runs. The bond is lossless, because its loss is small beside
* the coil's.
Cpad    rf_in    vss {pad_capacitance}
Lbond   src_bond vss {src_bond_inductance}
.ends mirga
