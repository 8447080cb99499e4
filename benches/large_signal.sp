* MIRGA large-signal headroom at -20 dBm
* ==========================================================================
* large_signal.sp
* Device headroom with a -20 dBm tone
* ==========================================================================

.include ../spice/mirga.spice

* ------------------------------------------------------------------------
* Fixture
* ------------------------------------------------------------------------
.param tone_level = -20
.include power_up_fixture.spice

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
