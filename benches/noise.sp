* MIRGA noise figure, high range, code 8
* ==========================================================================
* noise.sp
* Noise figure from .noise, 290 K source
* ==========================================================================

.include ../spice/mirga.spice

* ------------------------------------------------------------------------
* Fixture
* ------------------------------------------------------------------------
.param code=8 low=0
.include fixture.spice
* The source resistor is noiseless, so the input-referred noise is the
* amplifier's own and F = 1 + inoise^2 / (4 k 290 K 50 ohm) at any TEMP.
Vsource source   0 dc 0 ac 1
Rsource source   rf_in 50 noisy=0
Rload   rf_out   0 100
Xdut    rf_in rf_out low_gain trim0 trim1 trim2 trim3 iref vdd vss mirga

* ------------------------------------------------------------------------
* Noise model check
* ------------------------------------------------------------------------
* One res_high_po unit against a plain resistor of the same value. The NF
* rests on the kit's resistor noise, so the run stops if they differ.
Icheck  vss      kit_end   dc 1u ac 1
XRcheck kit_end  vss vss sky130_fd_pr__res_high_po w=1 l=5
Iplain  vss      plain_end dc 0 ac 1
Rplain  plain_end vss 2004

.control
set num_threads=1

* noise figure
noise v(rf_out) Vsource lin 171 0.3g 2g
setplot noise1
let f_high = 1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50)
let nf_curve = 10 * log10(f_high)
let nf_high_db = vecmax(nf_curve)
let nf_high_1ghz_db = nf_curve[70]
print nf_high_db nf_high_1ghz_db
wrdata noise_curve.txt nf_curve

* resistor noise check
op
let kit_ohms = v(kit_end) / 1u
set kit_ohms = $&kit_ohms
noise v(kit_end) Icheck lin 3 1meg 3meg
setplot noise3
let kit_density = onoise_spectrum[1]^2 / $kit_ohms
set kit_density = $&kit_density
noise v(plain_end) Iplain lin 3 1meg 3meg
setplot noise5
let plain_density = onoise_spectrum[1]^2 / 2004
let resistor_noise_ratio = $kit_density / plain_density
print resistor_noise_ratio

* budget at 1 GHz over 1 MHz, one line a device
noise v(rf_out) Vsource lin 2 1g 1.001g 1
setplot noise8
print all > noise_budget.txt
.endc

.end
