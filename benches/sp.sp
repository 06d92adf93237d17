* S-parameter bench body
.include benches/fixture.inc

* SUPPLY AND PINS
vsup vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k noisy=0
vmode mode_src 0 {mode*vdd}
rmode mode_src mode 1k noisy=0

* PORTS AND LOAD
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50
cload rfout 0 100f
xdut rfin rfout iref en mode vdd 0 ankra

.control
set num_threads=1
* The sweep ends at 20.2 GHz so that a grid point lies past 20 GHz and K
* can be interpolated at the band edge.
sp dec 200 100Meg 20.2G
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata sp.dat s_1_1 s_2_1 s_1_2 s_2_2
.endc
