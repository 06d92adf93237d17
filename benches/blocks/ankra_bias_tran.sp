* ankra_bias power-up, MODE and EN sequence (block bench ankra_bias_tran)
*
* The bias block from its xschem netlist, loaded by three copies of the
* cell's DC stack and C_VG = 20 pF, fed by a PMOS-mirror reference of
* 100 uA, with EN and MODE from VDD-level sources through 1 kohm with 100 ps
* edges (architecture, "Benches"; design review R7 for the EN sequence).
*
*   0        VDD ramps in 1 ns; EN and MODE high (they follow VDD)
*   1.4-1.5u i_cell_up_ma (power-up settled)
*   1.5u     MODE falls;  2.6-2.7u i_cell_lp_tran_ma
*   2.7u     MODE rises;  3.8-3.9u i_cell_hg_back_ma, VG and VCAS before EN falls
*   3.9u     EN falls: tau_vg_ns, from the EN edge to VG at 1/e of its value;
*            t_vcas_after_vg_ns, VCAS at half its value minus VG at half its
*            value (positive: VCAS falls after VG)
*   5.2-5.4u off: i_off_ua (block VDD current plus IREF current),
*            i_cell_off_ua (largest of the three cells), vg_off_mv, vcas_off_mv
*   5.4u     EN rises;    6.8-6.9u i_cell_return_ma
* vmax_v: the highest voltage on any bench net, any net of the block and any
* internal net of the cell stacks over the whole run.
*
* Figures are means over the windows above (meas, kept off the output);
* a meas that fails leaves its figure unprinted.

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
.param vdl={vdd-0.15}
.param tmf=1.5u
.param tmr=2.7u
.param tef=3.9u
.param ter=5.4u
.param tend=6.9u
.param tr=100p
.csparam tend={tend} tef={tef} tr={tr}

.include ../../../build/ankra_bias.spice

* ---- the cell's DC stack, as the load of the bias block --------------------
* CS and CG, each 10 repeated units of w=25u l=0.13u ng=5 rfmode=1; the CG
* gates take VCAS through 500 ohm rppd into a local 2 pF cap_rfcmim; the CS
* gates take VG through 50 ohm (the gate line and its termination).
.subckt cell_dc d vg vcas vss
rg vg g 50
xrcas vcas cgg vss rppd w=0.5e-6 l=0.7e-6 b=0
xccas cgg vss vss cap_rfcmim w=36.4e-6 l=36.4e-6 wfeed=5e-6
xcs1 x g vss vss sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
xcs2 x g vss vss sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
xcs3 x g vss vss sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
xcs4 x g vss vss sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
xcs5 x g vss vss sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
xcs6 x g vss vss sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
xcs7 x g vss vss sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
xcs8 x g vss vss sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
xcs9 x g vss vss sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
xcs10 x g vss vss sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
xcg1 d cgg x vss sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
xcg2 d cgg x vss sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
xcg3 d cgg x vss sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
xcg4 d cgg x vss sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
xcg5 d cgg x vss sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
xcg6 d cgg x vss sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
xcg7 d cgg x vss sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
xcg8 d cgg x vss sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
xcg9 d cgg x vss sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
xcg10 d cgg x vss sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
.ends cell_dc

* ---- supply, inputs, reference ---------------------------------------------
vsup vdd 0 pwl(0 0 1n {vdd})
ven en_src 0 pwl(0 0 1n {vdd} {tef} {vdd} {tef+tr} 0 {ter} 0 {ter+tr} {vdd})
ren en_src en 1k
vmode mode_src 0 pwl(0 0 1n {vdd} {tmf} {vdd} {tmf+tr} 0 {tmr} 0 {tmr+tr} {vdd})
rmode mode_src mode 1k
* 100 uA into a PMOS diode from VDD, mirrored into the IREF pin
iref_bench pref 0 100u
xmref_d pref pref vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xmref_o iref_src pref vdd vdd sg13_lv_pmos w=10u l=1u ng=2

* ---- the block, its ammeters, its loads -------------------------------------
vam_vdd vdd vdd_ip 0
vam_iref iref_src iref 0
xbias iref en mode vg vcas vdd_ip 0 ankra_bias
xcvg vg 0 cap_cmim w=115.4e-6 l=115.4e-6
vdline dl 0 pwl(0 0 1n {vdl})
vam_d1 dl d1 0
vam_d2 dl d2 0
vam_d3 dl d3 0
xload1 d1 vg vcas 0 cell_dc
xload2 d2 vg vcas 0 cell_dc
xload3 d3 vg vcas 0 cell_dc

.option method=gear reltol=1e-4
.save v(vdd) v(vdd_ip) v(pref) v(iref_src) v(iref) v(en_src) v(en) v(mode_src) v(mode)
.save v(vg) v(vcas) v(dl) v(d1) v(d2) v(d3)
.save v(xbias.en_b) v(xbias.mode_b) v(xbias.vg_int) v(xbias.x_ref) v(xbias.x_lp)
.save v(xbias.vcas_int) v(xbias.vcas_lp) v(xbias.vcas_mid) v(xbias.pbias) v(xbias.y_lp)
.save v(xload1.x) v(xload1.g) v(xload1.cgg) v(xload2.x) v(xload2.g) v(xload2.cgg)
.save v(xload3.x) v(xload3.g) v(xload3.cgg)
.save i(vam_vdd) i(vam_iref) i(vam_d1) i(vam_d2) i(vam_d3)

.control
set num_threads=1
tran 1n $&tend 0 2n
let icell = (i(vam_d1) + i(vam_d2) + i(vam_d3))/3
let ibias = i(vam_vdd) + i(vam_iref)
let ten = tef + tr/2
meas tran ic_up avg icell from=1.4u to=1.5u > /dev/null
meas tran ic_lp avg icell from=2.6u to=2.7u > /dev/null
meas tran ic_back avg icell from=3.8u to=3.9u > /dev/null
meas tran vg0 avg v(vg) from=3.8u to=3.9u > /dev/null
meas tran vcas0 avg v(vcas) from=3.8u to=3.9u > /dev/null
let vg_e = vg0*exp(-1)
let vg_h = vg0/2
let vcas_h = vcas0/2
meas tran t_vg_e when v(vg)=$&vg_e fall=1 from=$&tef > /dev/null
meas tran t_vg_h when v(vg)=$&vg_h fall=1 from=$&tef > /dev/null
meas tran t_vcas_h when v(vcas)=$&vcas_h fall=1 from=$&tef > /dev/null
meas tran ioff avg ibias from=5.2u to=5.4u > /dev/null
meas tran ic1_off avg i(vam_d1) from=5.2u to=5.4u > /dev/null
meas tran ic2_off avg i(vam_d2) from=5.2u to=5.4u > /dev/null
meas tran ic3_off avg i(vam_d3) from=5.2u to=5.4u > /dev/null
meas tran vg_off avg v(vg) from=5.2u to=5.4u > /dev/null
meas tran vcas_off avg v(vcas) from=5.2u to=5.4u > /dev/null
meas tran ic_ret avg icell from=6.8u to=6.9u > /dev/null

* highest voltage on every saved net over the whole run
let vmax = 0
foreach nd vdd vdd_ip pref iref_src iref en_src en mode_src mode vg vcas dl d1 d2 d3 xbias.en_b xbias.mode_b xbias.vg_int xbias.x_ref xbias.x_lp xbias.vcas_int xbias.vcas_lp xbias.vcas_mid xbias.pbias xbias.y_lp xload1.x xload1.g xload1.cgg xload2.x xload2.g xload2.cgg xload3.x xload3.g xload3.cgg
  let vn = vecmax(v($nd))
  if vn > vmax
    let vmax = vn
  end
end

let i_cell_up_ma = 1e3*ic_up
let i_cell_lp_tran_ma = 1e3*ic_lp
let i_cell_hg_back_ma = 1e3*ic_back
let tau_vg_ns = 1e9*(t_vg_e - ten)
let t_vcas_after_vg_ns = 1e9*(t_vcas_h - t_vg_h)
let i_off_ua = 1e6*ioff
let i_cell_off_ua = 1e6*ic1_off
if ic2_off > ic1_off
  let i_cell_off_ua = 1e6*ic2_off
end
if ic3_off*1e6 > i_cell_off_ua
  let i_cell_off_ua = 1e6*ic3_off
end
let vg_off_mv = 1e3*vg_off
let vcas_off_mv = 1e3*vcas_off
let i_cell_return_ma = 1e3*ic_ret
let vmax_v = vmax
print i_cell_up_ma i_cell_lp_tran_ma i_cell_hg_back_ma
print tau_vg_ns t_vcas_after_vg_ns
print i_off_ua i_cell_off_ua vg_off_mv vcas_off_mv
print i_cell_return_ma vmax_v
.endc
.end
