Resistive tee between a 50 ohm and a 100 ohm port
* Ra = 25, Rc = 150, Rb = 50: S11 = 1/3, S22 = 0, S21 = sqrt(2)/3, Av = 0.5
Vin  rf_in  0 dc 0 ac 1 portnum 1 z0 50
Vout rf_out 0 dc 0 portnum 2 z0 100
Ra   rf_in  mid 25
Rc   mid    0   150
Rb   mid    rf_out 50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 5 0.5e9 2.5e9
wrdata tee.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
