* MIRGA S-parameters at code 8, both ranges
* ==========================================================================
* sparam.sp
* S-parameters of both ranges at code 8
* ==========================================================================

.include ../spice/mirga.spice

* ------------------------------------------------------------------------
* Fixture
* ------------------------------------------------------------------------
.param code=8 low=0
.include fixture.spice
Vin     rf_in    0 dc 0 ac 1 portnum 1 z0 50
Vout    rf_out   0 dc 0 portnum 2 z0 100
Xdut    rf_in rf_out low_gain trim0 trim1 trim2 trim3 iref vdd vss mirga

* ------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

sp lin 171 0.3g 2g
wrdata sparam_high.txt S_1_1 S_2_1 S_1_2 S_2_2

alterparam low=1
reset
sp lin 171 0.3g 2g
wrdata sparam_low.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc

.end
