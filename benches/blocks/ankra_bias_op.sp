* ankra_bias operating point in both modes

* CORNER
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2

.param t_mode_fall=2u
.param t_stop=3.6u
.csparam t_stop={t_stop}

.include ../../../spice/ankra_ind.spice
.include ../../../build/ankra_cell.spice
.include ../../../build/ankra_bias.spice

* CELL LOAD
* one ankra_cell and its L_C, gate through the 50 ohm termination
.subckt stack d vg vcas vss
rg vg g 50
xcell g d xa xb vcas vss ankra_cell
xlc xa xb ankra_ind L=0.6n
.ends

* SUPPLY AND PINS
vsup vdd 0 pwl(0 0 1n {vdd})
ven en_src 0 pwl(0 0 1n {vdd})
ren en_src en 1k
vmode mode_src 0 pwl(0 0 1n {vdd} {t_mode_fall} {vdd} {t_mode_fall+100p} 0)
rmode mode_src mode 1k

* REFERENCE
iref_bench pref 0 100u
xmref_d pref pref vdd vdd sg13_lv_pmos w=40u l=4u ng=4
xmref_o iref_src pref vdd vdd sg13_lv_pmos w=40u l=4u ng=4

* BLOCK AND LOADS
vam_vdd vdd vdd_ip 0
vam_iref iref_src iref 0
xbias iref en mode vg vcas vdd_ip 0 ankra_bias
xcvg vg 0 cap_cmim w=115.4e-6 l=115.4e-6
rchoke vdd dl 13
vam_d1 dl d1 0
vam_d2 dl d2 0
vam_d3 dl d3 0
xload1 d1 vg vcas 0 stack
xload2 d2 vg vcas 0 stack
xload3 d3 vg vcas 0 stack

.option method=gear reltol=1e-4
.save v(vdd) v(iref) v(vg) v(vcas) v(d1) v(xload1.xa) v(xload1.xb)
.save v(xbias.nrep) v(xbias.x_rep)
.save i(vam_vdd) i(vam_iref) i(vam_d1) i(vam_d2) i(vam_d3)
.save @n.xload1.xcell.xmcs1.nsg13_lv_nmos[vdss] @n.xload1.xcell.xmcg1.nsg13_lv_nmos[vdss]
.save @n.xbias.xmrep_cg1.nsg13_lv_nmos[vdss]

.control
set num_threads=1
tran 1n $&t_stop 0 2n

let i_cell = (i(vam_d1) + i(vam_d2) + i(vam_d3))/3
let i_bias = i(vam_vdd) + i(vam_iref)
let i_total = i_bias + i(vam_d1) + i(vam_d2) + i(vam_d3)
let cs_vsat = v(xload1.xa) - @n.xload1.xcell.xmcs1.nsg13_lv_nmos[vdss]
let cg_vsat = v(d1) - v(xload1.xb) - @n.xload1.xcell.xmcg1.nsg13_lv_nmos[vdss]
let rep_vsat = v(xbias.nrep) - v(xbias.x_rep) - @n.xbias.xmrep_cg1.nsg13_lv_nmos[vdss]

* HIGH GAIN
meas tran i_cell_hg_early avg i_cell from=1.5u to=1.6u > /dev/null
meas tran i_cell_hg avg i_cell from=1.9u to=2.0u > /dev/null
meas tran vdd_hg avg v(vdd) from=1.9u to=2.0u > /dev/null
meas tran v_iref_hg avg v(iref) from=1.9u to=2.0u > /dev/null
meas tran vg_hg avg v(vg) from=1.9u to=2.0u > /dev/null
meas tran vcas_hg avg v(vcas) from=1.9u to=2.0u > /dev/null
meas tran v_xa_hg avg v(xload1.xa) from=1.9u to=2.0u > /dev/null
meas tran v_xb_hg avg v(xload1.xb) from=1.9u to=2.0u > /dev/null
meas tran v_d_hg avg v(d1) from=1.9u to=2.0u > /dev/null
meas tran cs_vsat_hg avg cs_vsat from=1.9u to=2.0u > /dev/null
meas tran cg_vsat_hg avg cg_vsat from=1.9u to=2.0u > /dev/null
meas tran rep_vsat_hg avg rep_vsat from=1.9u to=2.0u > /dev/null
meas tran i_bias_hg avg i_bias from=1.9u to=2.0u > /dev/null
meas tran i_total_hg avg i_total from=1.9u to=2.0u > /dev/null

* LOW POWER
meas tran i_cell_lp_early avg i_cell from=3.1u to=3.2u > /dev/null
meas tran i_cell_lp avg i_cell from=3.5u to=3.6u > /dev/null
meas tran vdd_lp avg v(vdd) from=3.5u to=3.6u > /dev/null
meas tran v_iref_lp avg v(iref) from=3.5u to=3.6u > /dev/null
meas tran vg_lp avg v(vg) from=3.5u to=3.6u > /dev/null
meas tran vcas_lp avg v(vcas) from=3.5u to=3.6u > /dev/null
meas tran v_xa_lp avg v(xload1.xa) from=3.5u to=3.6u > /dev/null
meas tran v_xb_lp avg v(xload1.xb) from=3.5u to=3.6u > /dev/null
meas tran v_d_lp avg v(d1) from=3.5u to=3.6u > /dev/null
meas tran cs_vsat_lp avg cs_vsat from=3.5u to=3.6u > /dev/null
meas tran cg_vsat_lp avg cg_vsat from=3.5u to=3.6u > /dev/null
meas tran rep_vsat_lp avg rep_vsat from=3.5u to=3.6u > /dev/null
meas tran i_bias_lp avg i_bias from=3.5u to=3.6u > /dev/null
meas tran i_total_lp avg i_total from=3.5u to=3.6u > /dev/null

let i_cell_hg_ma = 1e3*i_cell_hg
let i_cell_lp_ma = 1e3*i_cell_lp
let v_iref_v = v_iref_hg
let v_iref_margin_v = min(vdd_hg - v_iref_hg, vdd_lp - v_iref_lp)
let vg_hg_v = vg_hg
let vg_lp_v = vg_lp
let vcas_v = vcas_hg
let vcas_lp_v = vcas_lp
let cs_vds_hg_v = v_xa_hg
let cg_vds_hg_v = v_d_hg - v_xb_hg
let cs_vds_lp_v = v_xa_lp
let cg_vds_lp_v = v_d_lp - v_xb_lp
let cs_vsat_hg_v = cs_vsat_hg
let cg_vsat_hg_v = cg_vsat_hg
let cs_vsat_lp_v = cs_vsat_lp
let cg_vsat_lp_v = cg_vsat_lp
let rep_vsat_hg_v = rep_vsat_hg
let rep_vsat_lp_v = rep_vsat_lp
let i_bias_ua = 1e6*i_bias_hg
let i_bias_lp_ua = 1e6*i_bias_lp
let p_hg_mw = 1e3*vdd_hg*i_total_hg
let p_lp_mw = 1e3*vdd_lp*i_total_lp
let settle_hg_pct = 100*(i_cell_hg - i_cell_hg_early)/i_cell_hg
let settle_lp_pct = 100*(i_cell_lp - i_cell_lp_early)/i_cell_lp
print i_cell_hg_ma i_cell_lp_ma v_iref_v v_iref_margin_v vg_hg_v vg_lp_v vcas_v vcas_lp_v
print cs_vds_hg_v cg_vds_hg_v cs_vds_lp_v cg_vds_lp_v
print cs_vsat_hg_v cg_vsat_hg_v cs_vsat_lp_v cg_vsat_lp_v rep_vsat_hg_v rep_vsat_lp_v
print i_bias_ua i_bias_lp_ua p_hg_mw p_lp_mw settle_hg_pct settle_lp_pct
.endc
.end
