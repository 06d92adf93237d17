* T of 25 ohm, shunt 1 nH, 150 ohm: Rollett K = 1 + 2*25*150/X^2 with
* X = omega L, least at the high end of the K band (X = 126 ohm at 20 GHz);
* |D| largest there too; |S11|, |S22| rise across the band.
v1 in 0 dc 0 ac 1 portnum 1 z0 50
v2 out 0 dc 0 ac 1 portnum 2 z0 50
rarm1 in mid 25
rarm2 mid out 150
lshunt mid 0 1n
.control
set num_threads=1
sp dec 200 100Meg 21G
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata sp.dat s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
