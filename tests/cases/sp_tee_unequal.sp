* Unmatched resistive T, unequal arms so that S11 and S22 differ:
* port 1 - 25 ohm - mid - 75 ohm - port 2, 100 ohm from mid to ground.
* S11 = 11/47, S22 = 19/47, S21 = S12 = 16/47 (tests/sparam.test).
v1 in 0 dc 0 ac 1 portnum 1 z0 50
v2 out 0 dc 0 ac 1 portnum 2 z0 50
rarm1 in mid 25
rarm2 mid out 75
rshunt mid 0 100
.control
set num_threads=1
sp dec 200 100Meg 21G
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata sp.dat s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
