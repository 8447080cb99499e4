* MIRGA stability at codes 0 and 15, both ranges
* ==========================================================================
* stability.sp
* Rollett K from 10 MHz to 10 GHz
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

alterparam code=0
reset
sp dec 40 10meg 10g
wrdata stability_high_code00.txt S_1_1 S_2_1 S_1_2 S_2_2

alterparam code=15
reset
sp dec 40 10meg 10g
wrdata stability_high_code15.txt S_1_1 S_2_1 S_1_2 S_2_2

alterparam low=1
alterparam code=0
reset
sp dec 40 10meg 10g
wrdata stability_low_code00.txt S_1_1 S_2_1 S_1_2 S_2_2

alterparam code=15
reset
sp dec 40 10meg 10g
wrdata stability_low_code15.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc

.end
