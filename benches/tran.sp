* MIRGA power-up, range change and gain in transient
* ==========================================================================
* tran.sp
* Start-up, range change and 1 GHz gain
* ==========================================================================

.include ../spice/mirga.spice

* ------------------------------------------------------------------------
* Fixture
* ------------------------------------------------------------------------
.param tone_level = -30
.include power_up_fixture.spice

.control
set num_threads=1
save rf_in rf_out xdut.xcore.drain xdut.vgate vdd Vsupply#branch
tran 20p 3.1u 0 20p uic

* power, high range
meas tran supply_current AVG i(Vsupply) from=1.3u to=1.4u
let power_mw = -supply_current * v(vdd)[length(v(vdd)) - 1] * 1000

* gain in each window
meas tran in_high  RMS v(rf_in)  from=1.42u to=1.48u
meas tran out_high RMS v(rf_out) from=1.42u to=1.48u
meas tran in_low   RMS v(rf_in)  from=3.02u to=3.08u
meas tran out_low  RMS v(rf_out) from=3.02u to=3.08u
let gain_high_db = 20 * log10(out_high / in_high)
let gain_low_db  = 20 * log10(out_low / in_low)
let function_db  = max(abs(gain_high_db - 12), abs(gain_low_db - 3))

* settling of the drain to 5 mV
meas tran drain_high FIND v(xdut.xcore.drain) AT=1.39u
meas tran drain_low  FIND v(xdut.xcore.drain) AT=2.99u
let high_upper = drain_high + 5m
let high_lower = drain_high - 5m
let low_upper  = drain_low + 5m
let low_lower  = drain_low - 5m
* A bound that the drain never crosses leaves its time at 0
let power_up_lower = 0
let power_up_upper = 0
let range_lower = 1.6u
let range_upper = 1.6u
meas tran power_up_lower WHEN v(xdut.xcore.drain)=$&high_lower CROSS=LAST from=0 to=1.39u
meas tran power_up_upper WHEN v(xdut.xcore.drain)=$&high_upper CROSS=LAST from=0 to=1.39u
meas tran range_lower    WHEN v(xdut.xcore.drain)=$&low_lower  CROSS=LAST from=1.6u to=2.99u
meas tran range_upper    WHEN v(xdut.xcore.drain)=$&low_upper  CROSS=LAST from=1.6u to=2.99u
let settle_power_up_us = max(power_up_lower, power_up_upper) * 1e6
let settle_range_us    = (max(range_lower, range_upper) - 1.6u) * 1e6

print gain_high_db gain_low_db function_db power_mw settle_power_up_us settle_range_us
.endc

.end
