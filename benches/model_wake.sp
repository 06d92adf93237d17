* ANKRA model timing: the cell as EN rises, MODE falls and EN falls
.include benches/fixture.inc
vsup vdd 0 {vdd}
ven en_src 0 pwl(0 0 50n 0 50.1n {vdd} 2550n {vdd} 2550.1n 0)
ren en_src en 1k noisy=0
vmode mode_src 0 pwl(0 {vdd} 1550n {vdd} 1550.1n 0)
rmode mode_src mode 1k noisy=0

* BIAS AND ITS WIRING AS IN THE TOP LEVEL
xbias iref en mode vg_bias vcas_bias vdd 0 ankra_bias
xlwvg vg_bias vg ankra_ind L=0.5n
xcwvg vg_bias 0 cparasitic c=40f
xcvg vg 0 cap_cmim w=115.4u l=115.4u
xlwvc vcas_bias vcas_bus ankra_ind L=0.2n
xcwvc vcas_bus 0 cparasitic c=40f
xlwv1 vcas_bus vcas1 ankra_ind L=0.2n
xlwv2 vcas_bus vcas2 ankra_ind L=0.2n
xlwv3 vcas_bus vcas3 ankra_ind L=0.2n
xcwv1 vcas1 0 cparasitic c=20f
xcwv2 vcas2 0 cparasitic c=20f
xcwv3 vcas3 0 cparasitic c=20f

* CHOKE, ALL THREE CELL CURRENTS
xlch vdd d0 ankra_ind L=13n CP=40f

* THE THREE CELLS
* Gates fed from VG through R_G, drains on the choke and on R_D into C_D,
* as in the top level. The gate line's pads and C_IN to the 50 ohm source
* hang on VG through R_G and slow the wake-up by half.
xcin gates rfin cap_cmim w=81.6u l=81.6u
rsrc rfin 0 50 noisy=0
xcpg0 gates 0 cap_cmim w=8.51u l=8.51u
xcpg1 gates 0 cap_cmim w=10.42u l=10.42u
xcpg2 gates 0 cap_cmim w=10.42u l=10.42u
xcpg3 gates 0 cap_cmim w=10.42u l=10.42u
xcpg4 gates 0 cap_cmim w=9.95u l=9.95u
xrd d0 dterm 0 rppd w=10u l=1.39u b=0
xcd dterm 0 cap_cmim w=81.6u l=81.6u
xrg vg gates 0 rppd w=10u l=1.39u b=0
xcell2 gates d0 xa2 xb2 vcas2 0 ankra_cell
xlc2 xa2 xb2 ankra_ind L=0.42n
xcell3 gates d0 xa3 xb3 vcas3 0 ankra_cell
xlc3 xa3 xb3 ankra_ind L=0.42n
xrg1 gates gate1 Rparasitic R=0.15
xcell1 gate1 drain1 xa1 xb1 vcas1 src1 ankra_cell
xrd1 drain1 tap_d Rparasitic R=0.2
vcell d0 tap_d 0
xrs1 src1 0 Rparasitic R=0.2
xrc1 xa1 xl1 Rparasitic R=0.44
xlc1 xl1 xb1 ankra_ind L=0.42n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save i(vcell) v(en) v(mode) @n.xcell1.xmcs1.nsg13_lv_nmos[gm] @n.xcell1.xmcg1.nsg13_lv_nmos[gm]
tran 1n 3050n
let gm_cs = @n.xcell1.xmcs1.nsg13_lv_nmos[gm]
let gm_cg = @n.xcell1.xmcg1.nsg13_lv_nmos[gm]
wrdata wake.dat gm_cs gm_cg i(vcell) v(en) v(mode)
.endc
.end
