* ==========================================================================
* power_up_fixture.spice
* Power-up, range change and windowed tone
* ==========================================================================
* Every node starts at 0 V (uic, no .ic). The supply and the reference
* current ramp up in 0.2 us, the range changes at range_change (1.6 us),
* and the tone of tone_level dBm, which the including deck sets, is on only
* in the two measurement windows.
* The dc value of each source is its settled high-range level, which an op
* takes and a uic transient ignores.

.param code=8
.param range_change = 1.6u
.param tone_peak = {sqrt(8 * 50 * 1m * 10 ** (tone_level / 10))}
Vsupply vdd      0 dc {vdd} PWL(0 0 0.2u {vdd})
Vground vss      0 0
Vramp   ramp     0 dc 1 PWL(0 0 0.2u 1)
Bref    vdd      iref I = {100u * (temper + 273.15) / 300.15} * v(ramp)
Vlow    low_gain 0 dc 0 PWL(0 0 {range_change} 0 {range_change + 1n} {vdd})
Vtrim0  trim0    0 dc {vdd * (code - 2 * floor(code / 2))} PWL(0 0 0.2u {vdd * (code - 2 * floor(code / 2))})
Vtrim1  trim1    0 dc {vdd * (floor(code / 2) - 2 * floor(code / 4))} PWL(0 0 0.2u {vdd * (floor(code / 2) - 2 * floor(code / 4))})
Vtrim2  trim2    0 dc {vdd * (floor(code / 4) - 2 * floor(code / 8))} PWL(0 0 0.2u {vdd * (floor(code / 4) - 2 * floor(code / 8))})
Vtrim3  trim3    0 dc {vdd * floor(code / 8)} PWL(0 0 0.2u {vdd * floor(code / 8)})
Vwindow window   0 PWL(0 0 1.4u 0 1.402u 1 1.498u 1 1.5u 0 3.0u 0 3.002u 1 3.098u 1 3.1u 0)
Bsource emf      0 V = {tone_peak} * sin(2 * pi * 1e9 * time) * v(window)
Rsource emf      rf_in  50
Rload   rf_out   0 100
Xdut    rf_in rf_out low_gain trim0 trim1 trim2 trim3 iref vdd vss mirga
