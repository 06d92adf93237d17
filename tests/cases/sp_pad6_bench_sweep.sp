* The 6 dB T pad of sp_pad6.sp swept with the sp bench's own line,
* `sp dec 200 100Meg 20.2G`, whose last grid point is 20.18 GHz.
v1 in 0 dc 0 ac 1 portnum 1 z0 50
v2 out 0 dc 0 ac 1 portnum 2 z0 50
rser1 in mid 16.6667
rser2 mid out 16.6667
rshunt mid 0 66.6667
.control
set num_threads=1
sp dec 200 100Meg 20.2G
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata sp.dat s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
