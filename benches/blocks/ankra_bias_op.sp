* ankra_bias operating point in both modes (block bench ankra_bias_op)
*
* The bias block from its xschem netlist, loaded by three copies of the
* cell's DC stack, fed by a PMOS-mirror reference of 100 uA, with EN and MODE
* from VDD-level sources through 1 kohm with 100 ps edges (architecture,
* "Benches"). The operating point is taken from a transient that starts at
* power-up and has settled, never from .op (a failed operating point
* silently turns into a transient one): each figure is the mean over a
* 100 ns window, and settle_*_pct gives the change of the cell current
* from a window 400 ns earlier, to show that the run has settled.
*
*   0        VDD ramps in 1 ns; EN and MODE high (they follow VDD)
*   1.5-1.6u and 1.9-2.0u: high gain windows
*   2.0u     MODE falls
*   3.1-3.2u and 3.5-3.6u: low power windows
*
* The corner lines (.lib, .temp, vdd) are the only lines that change for a
* corner run. The drain line sits 150 mV under VDD (the choke's drop):
* 1.05 V at 1.2 V.
*
* Prints: i_cell_hg_ma, i_cell_lp_ma (per cell, mean of the three), v_iref_v,
* v_iref_margin_v (VDD - V(IREF) in high gain, where V(IREF) is highest), vg_hg_v,
* vg_lp_v, vcas_v (high gain), vcas_lp_v, cs_vds_hg_v, cg_vds_hg_v,
* cs_vds_lp_v, cs_vsat_hg_v and cs_vsat_lp_v (the CS's Vds minus the kit
* model's saturation voltage vdss), i_bias_ua and i_bias_lp_ua (the block's
* own VDD current plus the IREF current), settle_hg_pct, settle_lp_pct.

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
.param vdl={vdd-0.15}
.param tmf=2u
.param tend=3.6u
.csparam tend={tend}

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
ven en_src 0 pwl(0 0 1n {vdd})
ren en_src en 1k
vmode mode_src 0 pwl(0 0 1n {vdd} {tmf} {vdd} {tmf+100p} 0)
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
.save v(vdd) v(iref) v(vg) v(vcas) v(d1) v(xload1.x) v(xload2.x) v(xload3.x)
.save i(vam_vdd) i(vam_iref) i(vam_d1) i(vam_d2) i(vam_d3)
.save @n.xload1.xcs1.nsg13_lv_nmos[vdss]

.control
set num_threads=1
tran 1n $&tend 0 2n
let icell = (i(vam_d1) + i(vam_d2) + i(vam_d3))/3
let ibias = i(vam_vdd) + i(vam_iref)
let csvsat = v(xload1.x) - @n.xload1.xcs1.nsg13_lv_nmos[vdss]
* ---- high gain ----
meas tran ic_hg_a avg icell from=1.5u to=1.6u > /dev/null
meas tran ic_hg avg icell from=1.9u to=2.0u > /dev/null
meas tran vdd_hg avg v(vdd) from=1.9u to=2.0u > /dev/null
meas tran viref_hg avg v(iref) from=1.9u to=2.0u > /dev/null
meas tran vg_hg avg v(vg) from=1.9u to=2.0u > /dev/null
meas tran vcas_hg avg v(vcas) from=1.9u to=2.0u > /dev/null
meas tran x_hg avg v(xload1.x) from=1.9u to=2.0u > /dev/null
meas tran d_hg avg v(d1) from=1.9u to=2.0u > /dev/null
meas tran vsat_hg avg csvsat from=1.9u to=2.0u > /dev/null
meas tran ib_hg avg ibias from=1.9u to=2.0u > /dev/null
* ---- low power ----
meas tran ic_lp_a avg icell from=3.1u to=3.2u > /dev/null
meas tran ic_lp avg icell from=3.5u to=3.6u > /dev/null
meas tran vg_lp avg v(vg) from=3.5u to=3.6u > /dev/null
meas tran vcas_lp avg v(vcas) from=3.5u to=3.6u > /dev/null
meas tran x_lp avg v(xload1.x) from=3.5u to=3.6u > /dev/null
meas tran vsat_lp avg csvsat from=3.5u to=3.6u > /dev/null
meas tran ib_lp avg ibias from=3.5u to=3.6u > /dev/null

let i_cell_hg_ma = 1e3*ic_hg
let i_cell_lp_ma = 1e3*ic_lp
let v_iref_v = viref_hg
let v_iref_margin_v = vdd_hg - viref_hg
let vg_hg_v = vg_hg
let vg_lp_v = vg_lp
let vcas_v = vcas_hg
let vcas_lp_v = vcas_lp
let cs_vds_hg_v = x_hg
let cg_vds_hg_v = d_hg - x_hg
let cs_vds_lp_v = x_lp
let cs_vsat_hg_v = vsat_hg
let cs_vsat_lp_v = vsat_lp
let i_bias_ua = 1e6*ib_hg
let i_bias_lp_ua = 1e6*ib_lp
let settle_hg_pct = 100*(ic_hg - ic_hg_a)/ic_hg
let settle_lp_pct = 100*(ic_lp - ic_lp_a)/ic_lp
print i_cell_hg_ma i_cell_lp_ma v_iref_v v_iref_margin_v vg_hg_v vg_lp_v
print vcas_v vcas_lp_v cs_vds_hg_v cg_vds_hg_v cs_vds_lp_v cs_vsat_hg_v cs_vsat_lp_v
print i_bias_ua i_bias_lp_ua settle_hg_pct settle_lp_pct
.endc
.end
