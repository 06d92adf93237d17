* ankra_bias power-up, MODE and EN sequence in both modes

* CORNER
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2

* TIMELINE
* EN goes off and on twice, from high gain and then from low power.
.param t_mode_fall=2.0u
.param t_mode_rise=3.2u
.param t_enable_fall=4.4u
.param t_enable_rise=5.9u
.param t_mode_fall2=7.4u
.param t_enable_fall2=8.6u
.param t_enable_rise2=10.1u
.param t_stop=11.6u
.param t_edge=100p
.csparam t_stop={t_stop} t_mode_fall={t_mode_fall} t_mode_rise={t_mode_rise} t_mode_fall2={t_mode_fall2} t_enable_fall={t_enable_fall} t_enable_rise={t_enable_rise} t_enable_fall2={t_enable_fall2} t_enable_rise2={t_enable_rise2} t_edge={t_edge}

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
ven en_src 0 pwl(0 0 1n {vdd} {t_enable_fall} {vdd} {t_enable_fall+t_edge} 0 {t_enable_rise} 0 {t_enable_rise+t_edge} {vdd}
+ {t_enable_fall2} {vdd} {t_enable_fall2+t_edge} 0 {t_enable_rise2} 0 {t_enable_rise2+t_edge} {vdd})
ren en_src en 1k
vmode mode_src 0 pwl(0 0 1n {vdd} {t_mode_fall} {vdd} {t_mode_fall+t_edge} 0 {t_mode_rise} 0 {t_mode_rise+t_edge} {vdd}
+ {t_mode_fall2} {vdd} {t_mode_fall2+t_edge} 0)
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
tran 1n $&t_stop 0 2n

let i_cell = (i(vam_d1) + i(vam_d2) + i(vam_d3))/3
let i_bias = i(vam_vdd) + i(vam_iref)
let en_fall = t_enable_fall + t_edge/2
let en_fall2 = t_enable_fall2 + t_edge/2
let en_rise = t_enable_rise + t_edge/2
let en_rise2 = t_enable_rise2 + t_edge/2

* POWER-UP AND MODE
meas tran i_cell_up avg i_cell from=1.9u to=2.0u > /dev/null
let i_threshold = 0.99*i_cell_up
meas tran t_up when i_cell=$&i_threshold rise=1 > /dev/null
meas tran i_cell_lp avg i_cell from=3.1u to=3.2u > /dev/null
meas tran i_cell_back avg i_cell from=4.3u to=4.4u > /dev/null

* EN FALLS FROM HIGH GAIN
meas tran vg_on avg v(vg) from=4.3u to=4.4u > /dev/null
meas tran vcas_on avg v(vcas) from=4.3u to=4.4u > /dev/null
let vg_tau = vg_on*exp(-1)
let vg_half = vg_on/2
let vcas_half = vcas_on/2
meas tran t_vg_tau when v(vg)=$&vg_tau fall=1 from=$&t_enable_fall > /dev/null
meas tran t_vg_half when v(vg)=$&vg_half fall=1 from=$&t_enable_fall > /dev/null
meas tran t_vcas_half when v(vcas)=$&vcas_half fall=1 from=$&t_enable_fall > /dev/null
meas tran i_off avg i_bias from=5.7u to=5.9u > /dev/null
meas tran i_cell1_off avg i(vam_d1) from=5.7u to=5.9u > /dev/null
meas tran i_cell2_off avg i(vam_d2) from=5.7u to=5.9u > /dev/null
meas tran i_cell3_off avg i(vam_d3) from=5.7u to=5.9u > /dev/null
meas tran vg_off avg v(vg) from=5.7u to=5.9u > /dev/null
meas tran vcas_off avg v(vcas) from=5.7u to=5.9u > /dev/null

* EN RISES IN HIGH GAIN
meas tran i_cell_return avg i_cell from=7.3u to=7.4u > /dev/null
let i_threshold = 0.99*i_cell_return
meas tran t_on when i_cell=$&i_threshold rise=1 from=$&t_enable_rise > /dev/null

* EN FALLS AND RISES IN LOW POWER
meas tran i_off_lp avg i_bias from=9.9u to=10.1u > /dev/null
meas tran i_cell1_off_lp avg i(vam_d1) from=9.9u to=10.1u > /dev/null
meas tran i_cell_return_lp avg i_cell from=11.5u to=11.6u > /dev/null

* NODE EXTREMES
* vmin is read for 1.5 us after each EN edge and 1.2 us after each MODE
* edge. off_rail_mv is the largest distance of a block net from its nearer
* rail while EN is low.
meas tran vdd_on avg v(vdd) from=5.7u to=5.9u > /dev/null
let vmax = -10
let vmin_fall = 10
let vmin_rise = 10
let vmin_mode = 10
let fall_end1 = en_fall + 1.5e-6
let fall_end2 = en_fall2 + 1.5e-6
let rise_end1 = en_rise + 1.5e-6
let rise_end2 = en_rise2 + 1.5e-6
let mode_edge1 = t_mode_fall + t_edge/2
let mode_edge2 = t_mode_rise + t_edge/2
let mode_edge3 = t_mode_fall2 + t_edge/2
let mode_end1 = mode_edge1 + 1.2e-6
let mode_end2 = mode_edge2 + 1.2e-6
let mode_end3 = mode_edge3 + 1.2e-6
foreach net vdd vdd_ip pref iref_src iref en_src en mode_src mode vg vcas dl d1 d2 d3 xbias.en_b xbias.mode_b xbias.nref xbias.nref_s xbias.nturn_s xbias.pbias xbias.pcas xbias.pcas_hg xbias.p_in xbias.p_lp xbias.p_hg xbias.nrep xbias.vg_int xbias.x_rep xbias.vcas_int xbias.vcas_mid xbias.rx_mid xload1.g xload1.xa xload1.xb xload1.xcell.vcas_loc xload2.g xload2.xa xload2.xb xload2.xcell.vcas_loc xload3.g xload3.xa xload3.xb xload3.xcell.vcas_loc
  let v_peak = vecmax(v($net))
  if v_peak > vmax
    let vmax = v_peak
  end
  meas tran m1 min v($net) from=$&en_fall to=$&fall_end1 > /dev/null
  meas tran m2 min v($net) from=$&en_fall2 to=$&fall_end2 > /dev/null
  meas tran m3 min v($net) from=$&en_rise to=$&rise_end1 > /dev/null
  meas tran m4 min v($net) from=$&en_rise2 to=$&rise_end2 > /dev/null
  let vmin_fall = min(vmin_fall, min(m1, m2))
  let vmin_rise = min(vmin_rise, min(m3, m4))
  meas tran m5 min v($net) from=$&mode_edge1 to=$&mode_end1 > /dev/null
  meas tran m6 min v($net) from=$&mode_edge2 to=$&mode_end2 > /dev/null
  meas tran m7 min v($net) from=$&mode_edge3 to=$&mode_end3 > /dev/null
  let vmin_mode = min(vmin_mode, min(m5, min(m6, m7)))
end
let rail = 0
foreach net iref vg vcas xbias.en_b xbias.mode_b xbias.nref xbias.nref_s xbias.nturn_s xbias.pbias xbias.pcas xbias.pcas_hg xbias.p_in xbias.p_lp xbias.p_hg xbias.nrep xbias.vg_int xbias.x_rep xbias.vcas_int xbias.vcas_mid xbias.rx_mid
  meas tran a1 avg v($net) from=5.7u to=5.9u > /dev/null
  meas tran a2 avg v($net) from=9.9u to=10.1u > /dev/null
  let rail = max(rail, max(min(abs(a1), abs(vdd_on - a1)), min(abs(a2), abs(vdd_on - a2))))
end
meas tran xa_off avg v(xload1.xa) from=5.7u to=5.9u > /dev/null

let i_cell_up_ma = 1e3*i_cell_up
let t_up_ns = 1e9*t_up
let i_cell_lp_tran_ma = 1e3*i_cell_lp
let i_cell_hg_back_ma = 1e3*i_cell_back
let tau_vg_ns = 1e9*(t_vg_tau - en_fall)
let t_vcas_after_vg_ns = 1e9*(t_vcas_half - t_vg_half)
let i_off_ua = 1e6*i_off
let i_cell_off_ua = 1e6*max(i_cell1_off, max(i_cell2_off, i_cell3_off))
let vg_off_mv = 1e3*vg_off
let vcas_off_mv = 1e3*vcas_off
let i_cell_return_ma = 1e3*i_cell_return
let t_on_ns = 1e9*(t_on - en_rise)
let i_off_lp_ua = 1e6*i_off_lp
let i_cell_off_lp_ua = 1e6*i_cell1_off_lp
let i_cell_return_lp_ma = 1e3*i_cell_return_lp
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
