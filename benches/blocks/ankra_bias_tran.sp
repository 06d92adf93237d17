* ankra_bias power-up, MODE and EN sequence in both modes (block bench ankra_bias_tran)

* CORNER
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2

* TIMELINE
* EN goes off and on twice, from high gain and then from low power.
.param tmf=2.0u
.param tmr=3.2u
.param tef=4.4u
.param ter=5.9u
.param tmf2=7.4u
.param tef2=8.6u
.param ter2=10.1u
.param tend=11.6u
.param tr=100p
.csparam tend={tend} tmf={tmf} tmr={tmr} tmf2={tmf2} tef={tef} ter={ter} tef2={tef2} ter2={ter2} tr={tr}

.include ../../../spice/ankra_ind.spice
.include ../../../build/ankra_cell.spice
.include ../../../build/ankra_bias.spice

* CELL LOAD
.subckt stack d vg vcas vss
rg vg g 50
xcell g d xa xb vcas vss ankra_cell
xlc xa xb ankra_ind L=0.6n
.ends

* SUPPLY AND PINS
vsup vdd 0 pwl(0 0 1n {vdd})
ven en_src 0 pwl(0 0 1n {vdd} {tef} {vdd} {tef+tr} 0 {ter} 0 {ter+tr} {vdd}
+ {tef2} {vdd} {tef2+tr} 0 {ter2} 0 {ter2+tr} {vdd})
ren en_src en 1k
vmode mode_src 0 pwl(0 0 1n {vdd} {tmf} {vdd} {tmf+tr} 0 {tmr} 0 {tmr+tr} {vdd}
+ {tmf2} {vdd} {tmf2+tr} 0)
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
.save v(vdd) v(vdd_ip) v(pref) v(iref_src) v(iref) v(en_src) v(en) v(mode_src) v(mode)
.save v(vg) v(vcas) v(dl) v(d1) v(d2) v(d3)
.save v(xbias.en_b) v(xbias.mode_b) v(xbias.nref) v(xbias.nref_s) v(xbias.nturn_s)
.save v(xbias.pbias) v(xbias.pcas) v(xbias.pcas_hg) v(xbias.p_in) v(xbias.p_lp) v(xbias.p_hg)
.save v(xbias.nrep) v(xbias.vg_int) v(xbias.x_rep) v(xbias.vcas_int) v(xbias.vcas_mid) v(xbias.rx_mid)
.save v(xload1.g) v(xload1.xa) v(xload1.xb) v(xload1.xcell.vcas_loc)
.save v(xload2.g) v(xload2.xa) v(xload2.xb) v(xload2.xcell.vcas_loc)
.save v(xload3.g) v(xload3.xa) v(xload3.xb) v(xload3.xcell.vcas_loc)
.save i(vam_vdd) i(vam_iref) i(vam_d1) i(vam_d2) i(vam_d3)

.control
set num_threads=1
tran 1n $&tend 0 2n

let icell = (i(vam_d1) + i(vam_d2) + i(vam_d3))/3
let ibias = i(vam_vdd) + i(vam_iref)
let ten = tef + tr/2
let ten2 = tef2 + tr/2
let tup = ter + tr/2
let tup2 = ter2 + tr/2

* POWER-UP AND MODE
meas tran ic_up avg icell from=1.9u to=2.0u > /dev/null
let lo = 0.99*ic_up
meas tran t_up when icell=$&lo rise=1 > /dev/null
meas tran ic_lp avg icell from=3.1u to=3.2u > /dev/null
meas tran ic_back avg icell from=4.3u to=4.4u > /dev/null

* EN FALLS FROM HIGH GAIN
meas tran vg0 avg v(vg) from=4.3u to=4.4u > /dev/null
meas tran vcas0 avg v(vcas) from=4.3u to=4.4u > /dev/null
let vg_e = vg0*exp(-1)
let vg_h = vg0/2
let vcas_h = vcas0/2
meas tran t_vg_e when v(vg)=$&vg_e fall=1 from=$&tef > /dev/null
meas tran t_vg_h when v(vg)=$&vg_h fall=1 from=$&tef > /dev/null
meas tran t_vcas_h when v(vcas)=$&vcas_h fall=1 from=$&tef > /dev/null
meas tran ioff avg ibias from=5.7u to=5.9u > /dev/null
meas tran ic1_off avg i(vam_d1) from=5.7u to=5.9u > /dev/null
meas tran ic2_off avg i(vam_d2) from=5.7u to=5.9u > /dev/null
meas tran ic3_off avg i(vam_d3) from=5.7u to=5.9u > /dev/null
meas tran vg_off avg v(vg) from=5.7u to=5.9u > /dev/null
meas tran vcas_off avg v(vcas) from=5.7u to=5.9u > /dev/null

* EN RISES IN HIGH GAIN
meas tran ic_ret avg icell from=7.3u to=7.4u > /dev/null
let lo = 0.99*ic_ret
meas tran t_on when icell=$&lo rise=1 from=$&ter > /dev/null

* EN FALLS AND RISES IN LOW POWER
meas tran ioff_lp avg ibias from=9.9u to=10.1u > /dev/null
meas tran ic1_off_lp avg i(vam_d1) from=9.9u to=10.1u > /dev/null
meas tran ic_ret_lp avg icell from=11.5u to=11.6u > /dev/null

* NODE EXTREMES
* vmax over the whole run, vmin in the 1.5 us after each EN edge and in the
* 1.2 us after each MODE edge, over every saved net; off_rail_mv is the
* largest distance of a block net from its nearer rail while EN is low, in
* either mode.
meas tran vdd_on avg v(vdd) from=5.7u to=5.9u > /dev/null
let vmax = -10
let vmin_fall = 10
let vmin_rise = 10
let vmin_mode = 10
let tf1 = ten + 1.5e-6
let tf2 = ten2 + 1.5e-6
let tr1 = tup + 1.5e-6
let tr2 = tup2 + 1.5e-6
let tm1 = tmf + tr/2
let tm2 = tmr + tr/2
let tm3 = tmf2 + tr/2
let tm1e = tm1 + 1.2e-6
let tm2e = tm2 + 1.2e-6
let tm3e = tm3 + 1.2e-6
foreach nd vdd vdd_ip pref iref_src iref en_src en mode_src mode vg vcas dl d1 d2 d3 xbias.en_b xbias.mode_b xbias.nref xbias.nref_s xbias.nturn_s xbias.pbias xbias.pcas xbias.pcas_hg xbias.p_in xbias.p_lp xbias.p_hg xbias.nrep xbias.vg_int xbias.x_rep xbias.vcas_int xbias.vcas_mid xbias.rx_mid xload1.g xload1.xa xload1.xb xload1.xcell.vcas_loc xload2.g xload2.xa xload2.xb xload2.xcell.vcas_loc xload3.g xload3.xa xload3.xb xload3.xcell.vcas_loc
  let vn = vecmax(v($nd))
  if vn > vmax
    let vmax = vn
  end
  meas tran m1 min v($nd) from=$&ten to=$&tf1 > /dev/null
  meas tran m2 min v($nd) from=$&ten2 to=$&tf2 > /dev/null
  meas tran m3 min v($nd) from=$&tup to=$&tr1 > /dev/null
  meas tran m4 min v($nd) from=$&tup2 to=$&tr2 > /dev/null
  let vmin_fall = min(vmin_fall, min(m1, m2))
  let vmin_rise = min(vmin_rise, min(m3, m4))
  meas tran m5 min v($nd) from=$&tm1 to=$&tm1e > /dev/null
  meas tran m6 min v($nd) from=$&tm2 to=$&tm2e > /dev/null
  meas tran m7 min v($nd) from=$&tm3 to=$&tm3e > /dev/null
  let vmin_mode = min(vmin_mode, min(m5, min(m6, m7)))
end
let rail = 0
foreach nd iref vg vcas xbias.en_b xbias.mode_b xbias.nref xbias.nref_s xbias.nturn_s xbias.pbias xbias.pcas xbias.pcas_hg xbias.p_in xbias.p_lp xbias.p_hg xbias.nrep xbias.vg_int xbias.x_rep xbias.vcas_int xbias.vcas_mid xbias.rx_mid
  meas tran a1 avg v($nd) from=5.7u to=5.9u > /dev/null
  meas tran a2 avg v($nd) from=9.9u to=10.1u > /dev/null
  let rail = max(rail, max(min(abs(a1), abs(vdd_on - a1)), min(abs(a2), abs(vdd_on - a2))))
end
meas tran xa_off avg v(xload1.xa) from=5.7u to=5.9u > /dev/null

let i_cell_up_ma = 1e3*ic_up
let t_up_ns = 1e9*t_up
let i_cell_lp_tran_ma = 1e3*ic_lp
let i_cell_hg_back_ma = 1e3*ic_back
let tau_vg_ns = 1e9*(t_vg_e - ten)
let t_vcas_after_vg_ns = 1e9*(t_vcas_h - t_vg_h)
let i_off_ua = 1e6*ioff
let i_cell_off_ua = 1e6*max(ic1_off, max(ic2_off, ic3_off))
let vg_off_mv = 1e3*vg_off
let vcas_off_mv = 1e3*vcas_off
let i_cell_return_ma = 1e3*ic_ret
let t_on_ns = 1e9*(t_on - tup)
let i_off_lp_ua = 1e6*ioff_lp
let i_cell_off_lp_ua = 1e6*ic1_off_lp
let i_cell_return_lp_ma = 1e3*ic_ret_lp
let vmax_v = vmax
let vmin_fall_v = vmin_fall
let vmin_rise_v = vmin_rise
let vmin_mode_v = vmin_mode
let off_rail_mv = 1e3*rail
let xa_off_mv = 1e3*xa_off
print i_cell_up_ma t_up_ns i_cell_lp_tran_ma i_cell_hg_back_ma
print tau_vg_ns t_vcas_after_vg_ns i_off_ua i_cell_off_ua vg_off_mv vcas_off_mv
print i_cell_return_ma t_on_ns i_off_lp_ua i_cell_off_lp_ua i_cell_return_lp_ma
print vmax_v vmin_fall_v vmin_rise_v vmin_mode_v off_rail_mv xa_off_mv
.endc
.end
