* ANKRA S-parameter bench body, included by sp_hg.sp (MODE=1) and sp_lp.sp (MODE=0)
*
* 50 ohm ports at RFIN and RFOUT; RFOUT also loaded by C_L = 100 fF, the
* next stage (architecture, "Benches"). One log grid of 200 points a decade
* from 0.1 to 20.2 GHz (the first point past 20 GHz, so that
* the script can interpolate K at 20 GHz) serves both the band figures (3.1 to 7 GHz) and Rollett
* K (design review R9: at least 100 points a decade). scripts/sparam.tcl
* reads sp.dat and prints the figures.
.include benches/fixture.inc
vsup vdd 0 {vdd}

ven en_src 0 {vdd}
ren en_src en 1k noisy=0
vmode mode_src 0 {mode*vdd}
rmode mode_src mode 1k noisy=0

vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50
cload rfout 0 100f
xdut rfin rfout iref en mode vdd 0 ankra

.control
set num_threads=1
sp dec 200 100Meg 20.2G
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata sp.dat s_1_1 s_2_1 s_1_2 s_2_2
.endc
