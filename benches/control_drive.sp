* MIRGA S-parameters with the control pins driven through 2 kohm
* ==========================================================================
* control_drive.sp
* Control pins through 2 kohm against ideal drive
* ==========================================================================

.include ../spice/mirga.spice

* ------------------------------------------------------------------------
* Fixture
* ------------------------------------------------------------------------
* The fixture's sources reach the control pins through Rdrive. Its 1 mohm
* stands in for the ideal source, because ngspice takes no zero resistor,
* and it is altered to the host's 2 kohm for the second run of each code.
.param code=8 low=0
.include fixture.spice
Rdrive_low  low_gain low_pin   1m
Rdrive0     trim0    trim0_pin 1m
Rdrive1     trim1    trim1_pin 1m
Rdrive2     trim2    trim2_pin 1m
Rdrive3     trim3    trim3_pin 1m
Vin         rf_in    0 dc 0 ac 1 portnum 1 z0 50
Vout        rf_out   0 dc 0 portnum 2 z0 100
Xdut        rf_in rf_out low_pin trim0_pin trim1_pin trim2_pin trim3_pin iref vdd vss mirga

* ------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* high range
alterparam code=0
reset
sp lin 171 0.3g 2g
wrdata drive_high_code00_ideal.txt S_1_1 S_2_1 S_1_2 S_2_2
alter Rdrive_low = 2k
alter Rdrive0 = 2k
alter Rdrive1 = 2k
alter Rdrive2 = 2k
alter Rdrive3 = 2k
sp lin 171 0.3g 2g
wrdata drive_high_code00_2k.txt S_1_1 S_2_1 S_1_2 S_2_2

alterparam code=8
reset
sp lin 171 0.3g 2g
wrdata drive_high_code08_ideal.txt S_1_1 S_2_1 S_1_2 S_2_2
alter Rdrive_low = 2k
alter Rdrive0 = 2k
alter Rdrive1 = 2k
alter Rdrive2 = 2k
alter Rdrive3 = 2k
sp lin 171 0.3g 2g
wrdata drive_high_code08_2k.txt S_1_1 S_2_1 S_1_2 S_2_2

alterparam code=15
reset
sp lin 171 0.3g 2g
wrdata drive_high_code15_ideal.txt S_1_1 S_2_1 S_1_2 S_2_2
alter Rdrive_low = 2k
alter Rdrive0 = 2k
alter Rdrive1 = 2k
alter Rdrive2 = 2k
alter Rdrive3 = 2k
sp lin 171 0.3g 2g
wrdata drive_high_code15_2k.txt S_1_1 S_2_1 S_1_2 S_2_2

* low range
alterparam low=1
alterparam code=0
reset
sp lin 171 0.3g 2g
wrdata drive_low_code00_ideal.txt S_1_1 S_2_1 S_1_2 S_2_2
alter Rdrive_low = 2k
alter Rdrive0 = 2k
alter Rdrive1 = 2k
alter Rdrive2 = 2k
alter Rdrive3 = 2k
sp lin 171 0.3g 2g
wrdata drive_low_code00_2k.txt S_1_1 S_2_1 S_1_2 S_2_2

alterparam code=8
reset
sp lin 171 0.3g 2g
wrdata drive_low_code08_ideal.txt S_1_1 S_2_1 S_1_2 S_2_2
alter Rdrive_low = 2k
alter Rdrive0 = 2k
alter Rdrive1 = 2k
alter Rdrive2 = 2k
alter Rdrive3 = 2k
sp lin 171 0.3g 2g
wrdata drive_low_code08_2k.txt S_1_1 S_2_1 S_1_2 S_2_2

alterparam code=15
reset
sp lin 171 0.3g 2g
wrdata drive_low_code15_ideal.txt S_1_1 S_2_1 S_1_2 S_2_2
alter Rdrive_low = 2k
alter Rdrive0 = 2k
alter Rdrive1 = 2k
alter Rdrive2 = 2k
alter Rdrive3 = 2k
sp lin 171 0.3g 2g
wrdata drive_low_code15_2k.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc

.end
