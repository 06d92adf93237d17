* ankra_bias alone: one cell's current into a replica load

.param t_mode_fall=2u
.param t_stop=3.5u
.csparam t_stop={t_stop}

* SUPPLY AND PINS
vsup vdd 0 pwl(0 0 1n {vdd})
ven en_src 0 pwl(0 0 1n {vdd})
ren en_src en 1k
vmode mode_src 0 pwl(0 0 1n {vdd} {t_mode_fall} {vdd} {t_mode_fall+100p} 0)
rmode mode_src mode 1k

* REFERENCE
iref_bench pref 0 100u
xmref_d pref pref vdd vdd sg13_lv_pmos w=40u l=4u ng=4
xmref_o iref pref vdd vdd sg13_lv_pmos w=40u l=4u ng=4

* BLOCK
xdut iref en mode vg vcas vdd 0 ankra_bias
xcvg vg 0 cap_cmim w=115.4e-6 l=115.4e-6

* REPLICA LOAD
* One cell's DC stack of 10 CS and 10 CG units. The drain sits 0.16 V under
* VDD, the choke drop of three cells.
vdl dl 0 pwl(0 0 1n {vdd-0.16})
vam dl d 0
xcs1 x vg 0 0 sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
xcs2 x vg 0 0 sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
xcs3 x vg 0 0 sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
xcs4 x vg 0 0 sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
xcs5 x vg 0 0 sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
xcs6 x vg 0 0 sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
xcs7 x vg 0 0 sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
xcs8 x vg 0 0 sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
xcs9 x vg 0 0 sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
xcs10 x vg 0 0 sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
xcg1 d vcas x 0 sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
xcg2 d vcas x 0 sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
xcg3 d vcas x 0 sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
xcg4 d vcas x 0 sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
xcg5 d vcas x 0 sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
xcg6 d vcas x 0 sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
xcg7 d vcas x 0 sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
xcg8 d vcas x 0 sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
xcg9 d vcas x 0 sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
xcg10 d vcas x 0 sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1

.save i(vam) v(vg) v(vcas) v(x)

.control
set num_threads=1
tran 1n $&t_stop 0 2n
meas tran i_hg avg i(vam) from=1.9u to=2.0u
meas tran i_lp avg i(vam) from=3.4u to=3.5u
let i_cell_hg_ma = 1e3*i_hg
let i_cell_lp_ma = 1e3*i_lp
print i_cell_hg_ma i_cell_lp_ma
.endc
.end
