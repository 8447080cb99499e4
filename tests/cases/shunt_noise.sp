Matched shunt resistor behind a noiseless 50 ohm source
* At 290 K the 50 ohm shunt adds the source's own noise, so F = 2 (3.01 dB)
.temp 16.85
Vsource source 0 dc 0 ac 1
Rsource source rf_in 50 noisy=0
Rshunt  rf_in  0     50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(rf_in) Vsource lin 18 0.3g 2g
setplot noise1
wrdata shunt_noise.txt inoise_spectrum
.endc
.end
