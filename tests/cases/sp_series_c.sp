* Series 1 pF between the ports: |S21| rises and |S11| falls across
* 3.1 to 7 GHz (1/(omega C) = 51 to 23 ohm against 2 Z0 = 100 ohm).
v1 in 0 dc 0 ac 1 portnum 1 z0 50
v2 out 0 dc 0 ac 1 portnum 2 z0 50
cser in out 1p
.control
set num_threads=1
sp dec 200 100Meg 21G
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata sp.dat s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
