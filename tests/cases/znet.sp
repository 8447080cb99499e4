Synthetic two-port Z = [[50, 10], [-500, 50]] ohm at 50 and at 100 ohm on port 2
* Into 100 ohm: S11 = 1/4, Av = -4 (12.04 dB), K = 2
Vin  p1 0 dc 0 ac 1 portnum 1 z0 50
Vout p2 0 dc 0 portnum 2 z0 50
Vs1  p1 a1 0
R11  a1 b1 50
H12  b1 0  Vs2 10
Vs2  p2 a2 0
R22  a2 b2 50
H21  b2 0  Vs1 -500
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 3 0.99e9 1.01e9
wrdata znet_50.txt S_1_1 S_2_1 S_1_2 S_2_2
alter @Vout[z0] = 100
sp lin 3 0.99e9 1.01e9
wrdata znet_100.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
