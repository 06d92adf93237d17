* ANKRA cell currents after power-up, high gain

.param mode=1
.include benches/fixture.inc

* SUPPLY AND PINS
vsup vdd 0 pwl(0 0 1n {vdd})
ven en_src 0 pwl(0 0 1n {vdd})
ren en_src en 1k noisy=0
vmode mode_src 0 pwl(0 0 1n {vdd})
rmode mode_src mode 1k noisy=0

* THE IP, NOISELESS 50 OHM PORTS
rsrc rfin 0 50 noisy=0
xdut rfin rfout iref en mode vdd 0 ankra
rload rfout 0 50 noisy=0
cload rfout 0 100f

.save i(l.xdut.xlc1.lser) i(l.xdut.xlc2.lser) i(l.xdut.xlc3.lser)

.control
set num_threads=1
tran 1n 1.2u 0 1n

* CELL CURRENTS
* The cell current flows against L_C's series branch, hence the sign.
meas tran i_c1 avg i(l.xdut.xlc1.lser) from=1.15u to=1.2u
meas tran i_c2 avg i(l.xdut.xlc2.lser) from=1.15u to=1.2u
meas tran i_c3 avg i(l.xdut.xlc3.lser) from=1.15u to=1.2u
let i_cell1_ma = -1e3*i_c1
let i_cell2_ma = -1e3*i_c2
let i_cell3_ma = -1e3*i_c3
let i_cell_ma = (i_cell1_ma + i_cell2_ma + i_cell3_ma)/3
print i_cell1_ma i_cell2_ma i_cell3_ma i_cell_ma
.endc
.end
