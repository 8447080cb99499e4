* MIRGA low-range two-tone intermodulation at 1 GHz
* ==========================================================================
* two_tone.sp
* Low-range IM3 with two tones 10 MHz apart
* ==========================================================================

.include ../spice/mirga.spice

* ------------------------------------------------------------------------
* Fixture
* ------------------------------------------------------------------------
* Each tone carries tone_dbm of available power from the 50 ohm source, a
* parameter of the run. The operating point is solved first, and 300 ns of
* the 400 ns run are taken, three periods of the 10 MHz spacing.
.param code=8 low=1
.param tone_power = {tone_dbm}
.param tone_peak = {sqrt(8 * 50 * 1m * 10 ** (tone_power / 10))}
.include fixture.spice
Bsource emf      0 V = {tone_peak} * (sin(2 * pi * 1.00e9 * time) + sin(2 * pi * 1.01e9 * time))
Rsource emf      rf_in  50
Rload   rf_out   0 100
Xdut    rf_in rf_out low_gain trim0 trim1 trim2 trim3 iref vdd vss mirga

.control
set num_threads=1
set wr_singlescale
save rf_out
tran 10p 400n 100n 10p
linearize rf_out
wrdata two_tone.txt rf_out
.endc

.end
