* MIRGA large-signal headroom at -20 dBm
* ==========================================================================
* large_signal.sp
* Device headroom with a -20 dBm tone
* ==========================================================================

.include ../spice/mirga.spice

* ------------------------------------------------------------------------
* Fixture
* ------------------------------------------------------------------------
* Every node starts at 0 V (uic, no .ic). The supply and the reference
* current ramp up in 0.2 us, the range changes at 1.6 us, and the -20 dBm
* tone is on only in the two measurement windows.
.param code=8
.param tone_peak = {sqrt(8 * 50 * 1m * 10 ** (-20 / 10))}
Vsupply vdd      0 PWL(0 0 0.2u {vdd})
Vground vss      0 0
Bref    vdd      iref I = {100u * (temper + 273.15) / 300.15 * min(time / 0.2u, 1)}
Vlow    low_gain 0 PWL(0 0 1.6u 0 1.601u {vdd})
Vtrim0  trim0    0 PWL(0 0 0.2u {vdd * (code - 2 * floor(code / 2))})
Vtrim1  trim1    0 PWL(0 0 0.2u {vdd * (floor(code / 2) - 2 * floor(code / 4))})
Vtrim2  trim2    0 PWL(0 0 0.2u {vdd * (floor(code / 4) - 2 * floor(code / 8))})
Vtrim3  trim3    0 PWL(0 0 0.2u {vdd * floor(code / 8)})
Vwindow window   0 PWL(0 0 1.4u 0 1.402u 1 1.498u 1 1.5u 0 3.0u 0 3.002u 1 3.098u 1 3.1u 0)
Bsource emf      0 V = {tone_peak} * sin(2 * pi * 1e9 * time) * v(window)
Rsource emf      rf_in  50
Rload   rf_out   0 100
Xdut    rf_in rf_out low_gain trim0 trim1 trim2 trim3 iref vdd vss mirga

* The M1 drains are probed by their names in the extracted core, where
* xlna/mid_a becomes xlna_mid_a.
.control
set num_threads=1
save rf_in rf_out xdut.xcore.drain xdut.xcore.xlna_mid_a xdut.xcore.xlna_mid_b xdut.src
tran 20p 3.1u 0 20p uic

* gain in each window
meas tran in_high  RMS v(rf_in)  from=1.42u to=1.48u
meas tran out_high RMS v(rf_out) from=1.42u to=1.48u
meas tran in_low   RMS v(rf_in)  from=3.02u to=3.08u
meas tran out_low  RMS v(rf_out) from=3.02u to=3.08u
let gain_high_db = 20 * log10(out_high / in_high)
let gain_low_db  = 20 * log10(out_low / in_low)

* drain-source voltages over each window
let m1a_vds = v(xdut.xcore.xlna_mid_a) - v(xdut.src)
let m1b_vds = v(xdut.xcore.xlna_mid_b) - v(xdut.src)
let m2a_vds = v(xdut.xcore.drain) - v(xdut.xcore.xlna_mid_a)
let m2b_vds = v(xdut.xcore.drain) - v(xdut.xcore.xlna_mid_b)
meas tran m1a_vds_high MIN m1a_vds from=1.42u to=1.48u
meas tran m1b_vds_high MIN m1b_vds from=1.42u to=1.48u
meas tran m2a_vds_high MIN m2a_vds from=1.42u to=1.48u
meas tran m2b_vds_high MIN m2b_vds from=1.42u to=1.48u
meas tran drain_min_high MIN v(xdut.xcore.drain) from=1.42u to=1.48u
meas tran m1a_vds_low MIN m1a_vds from=3.02u to=3.08u
meas tran m2a_vds_low MIN m2a_vds from=3.02u to=3.08u
meas tran drain_min_low MIN v(xdut.xcore.drain) from=3.02u to=3.08u

print gain_high_db gain_low_db m1a_vds_high m1b_vds_high m2a_vds_high m2b_vds_high drain_min_high m1a_vds_low m2a_vds_low drain_min_low
.endc

.end
