* ==========================================================================
* power_up_fixture.spice
* Power-up, range change and windowed tone
* ==========================================================================
* Every node starts at 0 V (uic, no .ic). The supply and the reference
* current ramp up in 0.2 us, the range changes at range_change (1.6 us),
* and the tone of tone_level dBm, which the including deck sets, is on only
* in the two measurement windows.
* The dc value of each source is its settled high-range level, which an op
* takes and a uic transient ignores. With settled = 1 every ramp starts at
* its end level, and low_settled = 1 starts low_gain high, so that a
* transient without uic starts from the settled state of either range.

.param code=8
.param range_change = 1.6u
.param settled = 0
.param low_settled = 0
.param window_high = 1.4u
.param window_low = 3.0u
.param tone_peak = {sqrt(8 * 50 * 1m * 10 ** (tone_level / 10))}
Vsupply vdd      0 dc {vdd} PWL(0 {vdd * settled} 0.2u {vdd})
Vground vss      0 0
Vramp   ramp     0 dc 1 PWL(0 {settled} 0.2u 1)
Bref    vdd      iref I = {100u * (temper + 273.15) / 300.15} * v(ramp)
Vlow    low_gain 0 dc 0 PWL(0 {vdd * low_settled} {range_change} {vdd * low_settled} {range_change + 1n} {vdd})
Vtrim0  trim0    0 dc {vdd * (code - 2 * floor(code / 2))} PWL(0 {settled * vdd * (code - 2 * floor(code / 2))} 0.2u {vdd * (code - 2 * floor(code / 2))})
Vtrim1  trim1    0 dc {vdd * (floor(code / 2) - 2 * floor(code / 4))} PWL(0 {settled * vdd * (floor(code / 2) - 2 * floor(code / 4))} 0.2u {vdd * (floor(code / 2) - 2 * floor(code / 4))})
Vtrim2  trim2    0 dc {vdd * (floor(code / 4) - 2 * floor(code / 8))} PWL(0 {settled * vdd * (floor(code / 4) - 2 * floor(code / 8))} 0.2u {vdd * (floor(code / 4) - 2 * floor(code / 8))})
Vtrim3  trim3    0 dc {vdd * floor(code / 8)} PWL(0 {settled * vdd * floor(code / 8)} 0.2u {vdd * floor(code / 8)})
Vwindow window   0 PWL(0 0 {window_high} 0 {window_high + 2n} 1 {window_high + 98n} 1 {window_high + 100n} 0
+                       {window_low} 0 {window_low + 2n} 1 {window_low + 98n} 1 {window_low + 100n} 0)
Bsource emf      0 V = {tone_peak} * sin(2 * pi * 1e9 * time) * v(window)
Rsource emf      rf_in  50
Rload   rf_out   0 100
Xdut    rf_in rf_out low_gain trim0 trim1 trim2 trim3 iref vdd vss mirga
