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

* settled drain and supply current in each range
op
let drain_op = v(xdut.xcore.drain)
set final_high = $&drain_op
let power = -i(Vsupply) * v(vdd) * 1000
set power_text = $&power
let supply = v(vdd)
alter Vlow dc = $&supply
op
let drain_op = v(xdut.xcore.drain)
set final_low = $&drain_op
alter Vlow dc = 0

* Gain is taken in runs that start from the settled state of each range,
* so that only the 100 ns tone needs the 20 ps step. The power-up and the
* range change are timed below, in runs without the tone.
alterparam settled = 1
alterparam range_change = 10u
alterparam window_high = 20n
alterparam window_low = 10u
reset
tran 20p 120n 0 20p
meas tran in_high  RMS v(rf_in)  from=60n to=118n
meas tran out_high RMS v(rf_out) from=60n to=118n
let gain_high = 20 * log10(out_high / in_high)
set gain_high_text = $&gain_high

alterparam low_settled = 1
reset
tran 20p 120n 0 20p
meas tran in_low   RMS v(rf_in)  from=60n to=118n
meas tran out_low  RMS v(rf_out) from=60n to=118n

let gain_high_db = $gain_high_text
let gain_low_db  = 20 * log10(out_low / in_low)
let power_mw     = $power_text
let function_db  = max(abs(gain_high_db - 12), abs(gain_low_db - 3))

print gain_high_db gain_low_db function_db power_mw

* Settling is timed in runs without the tone, because the drain can still
* be outside its band when the high-range window opens at 1.4 us. With no
* tone a 1 ns step holds (within 1 ns of a 20 ps run). The power-up run
* keeps the high range to its end, so that a slow approach is timed whole.
alterparam tone_peak = 0
alterparam settled = 0
alterparam low_settled = 0
alterparam window_high = 1.4u
alterparam window_low = 3.0u
reset
tran 1n 3.1u 0 1n uic

* power-up settling to 5 mV of the op
let drain_final_high = $final_high
let drain_end_high = v(xdut.xcore.drain)[length(v(xdut.xcore.drain)) - 1]
let high_upper = drain_final_high + 5m
let high_lower = drain_final_high - 5m
* A bound that the drain never crosses leaves its time at 0
let power_up_lower = 0
let power_up_upper = 0
meas tran power_up_lower WHEN v(xdut.xcore.drain)=$&high_lower CROSS=LAST
meas tran power_up_upper WHEN v(xdut.xcore.drain)=$&high_upper CROSS=LAST
print drain_final_high drain_end_high
* A drain still outside its band at the end of a run gives no time
if abs(drain_end_high - drain_final_high) < 5m
  let settle_power_up_us = max(power_up_lower, power_up_upper) * 1e6
  print settle_power_up_us
else
  echo power-up not settled: drain outside its band at 3.1 us
end

alterparam range_change = 1.6u
reset
tran 1n 3.1u 0 1n uic

* range settling to 5 mV of the op
let drain_final_low = $final_low
let drain_end_low = v(xdut.xcore.drain)[length(v(xdut.xcore.drain)) - 1]
let low_upper = drain_final_low + 5m
let low_lower = drain_final_low - 5m
let range_lower = 1.6u
let range_upper = 1.6u
meas tran range_lower WHEN v(xdut.xcore.drain)=$&low_lower CROSS=LAST from=1.6u to=3.1u
meas tran range_upper WHEN v(xdut.xcore.drain)=$&low_upper CROSS=LAST from=1.6u to=3.1u
print drain_final_low drain_end_low
if abs(drain_end_low - drain_final_low) < 5m
  let settle_range_us = (max(range_lower, range_upper) - 1.6u) * 1e6
  print settle_range_us
else
  echo range change not settled: drain outside its band at 3.1 us
end
.endc

.end
