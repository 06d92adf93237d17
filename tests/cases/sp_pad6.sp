* 6 dB T pad between two 50 ohm ports, resistors typed to 6 digits.
* R_series = 50/3, R_shunt = 200/3 (the T pad of voltage ratio 2): matched,
* S21 = 1/2. Typed to 6 digits, so S11 = S22 = 5e-7 rather than exactly 0.
* Sweep past 20 GHz so that the grid covers the default K band (0.1 to 20 GHz).
v1 in 0 dc 0 ac 1 portnum 1 z0 50
v2 out 0 dc 0 ac 1 portnum 2 z0 50
rser1 in mid 16.6667
rser2 mid out 16.6667
rshunt mid 0 66.6667
.control
set num_threads=1
sp dec 200 100Meg 21G
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata sp.dat s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
