* ANKRA transient: power-up, both modes, stress tones, EN off and back, wake-up

.param mode=1
.include benches/fixture.inc

* TIMELINE
* Each wait covers the bias block's settling (VG through its series R into
* C_VG, about 110 ns at tt) several times over.
.param t_power_up=1600n
.param t_mode=900n
.param t_off=700n
.param t_high_gain={t_power_up}
.param t_mode_fall={t_high_gain+20n}
.param t_low_power={t_mode_fall+t_mode}
.param t_mode_rise={t_low_power+20n}
.param t_enable_fall={t_mode_rise+t_mode}
.param t_enable_rise={t_enable_fall+t_off}
.param f_tone=5e9
.param t_edge=100p

* EMF amplitudes: -30 dBm is 20 mV, -10 dBm 200 mV into 50 ohm
.param emf_small=0.02
.param emf_stress=0.2

* WAKE-UP BURSTS
* A 5 GHz tone through the whole wake-up would cost about a second of run
* time a nanosecond, so bursts sample the gain instead. The first spans the
* EN edge and the last, t_power_up after it, sets the final value. Each flat
* top holds 1 ns of settling and ten cycles, plus one spare.
.param t_lead=3n
.param t_burst=50n
.param t_flat=3.2n
.param t_last_burst={t_enable_rise-t_lead+t_power_up}
.param t_stop={t_last_burst+t_edge+t_flat}
.csparam t_high_gain={t_high_gain} t_low_power={t_low_power} t_enable_rise={t_enable_rise}
.csparam t_last_burst={t_last_burst} t_stop={t_stop} f_tone={f_tone} emf_small={emf_small} t_edge={t_edge}

* SUPPLY AND PINS
.param vdd_ramp=1n
vsup vdd 0 pwl(0 0 {vdd_ramp} {vdd})
ven en_src 0 pwl(0 0 {vdd_ramp} {vdd} {t_enable_fall+2n} {vdd} {t_enable_fall+2n+t_edge} 0 {t_enable_rise} 0 {t_enable_rise+t_edge} {vdd})
ren en_src en 1k noisy=0
vmode mode_src 0 pwl(0 0 {vdd_ramp} {vdd} {t_mode_fall} {vdd} {t_mode_fall+t_edge} 0 {t_mode_rise} 0 {t_mode_rise+t_edge} {vdd})
rmode mode_src mode 1k noisy=0

* RF SOURCE
venv env wake pwl(0 0
+ {t_high_gain} 0 {t_high_gain+t_edge} {emf_small} {t_high_gain+4n} {emf_small}
+ {t_high_gain+4n+t_edge} {emf_stress} {t_high_gain+8n} {emf_stress} {t_high_gain+8n+t_edge} 0
+ {t_low_power} 0 {t_low_power+t_edge} {emf_small} {t_low_power+4n} {emf_small}
+ {t_low_power+4n+t_edge} {emf_stress} {t_low_power+8n} {emf_stress} {t_low_power+8n+t_edge} 0
+ {t_enable_fall} 0 {t_enable_fall+t_edge} {emf_stress} {t_enable_fall+40n} {emf_stress} {t_enable_fall+40n+t_edge} 0)
vwake wake 0 pulse(0 {emf_small} {t_enable_rise-t_lead} {t_edge} {t_edge} {t_flat} {t_burst})
bsrc emf 0 v = v(env)*sin(2*pi*f_tone*time)
rsrc emf rfin 50 noisy=0

* THE IP AND ITS LOAD
vam_vdd vdd vdd_ip 0
vam_iref iref iref_ip 0
xdut rfin rfout iref_ip en mode vdd_ip 0 ankra
rload rfout 0 50 noisy=0
cload rfout 0 100f

* HEADROOM SENSE
* A CS and a CG unit per cell copy the cell's terminal voltages on their own
* nodes, so the kit model's vdss can be saved without loading the IP or
* naming an extracted device. The CG gate is read at vcas1..3, ahead of the
* cell's RC, which carries no DC. Under mismatch each unit draws its own
* sample, a little apart from the cell's.
ecs1d cs1d 0 xdut.xa1 0 1
ecs1g cs1g 0 xdut.g1 0 1
xscs1 cs1d cs1g 0 0 sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
ecs2d cs2d 0 xdut.xa2 0 1
ecs2g cs2g 0 xdut.g2 0 1
xscs2 cs2d cs2g 0 0 sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
ecs3d cs3d 0 xdut.xa3 0 1
ecs3g cs3g 0 xdut.g3 0 1
xscs3 cs3d cs3g 0 0 sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
ecg1d cg1d 0 xdut.d1 0 1
ecg1g cg1g 0 xdut.vcas1 0 1
ecg1s cg1s 0 xdut.xb1 0 1
xscg1 cg1d cg1g cg1s 0 sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
ecg2d cg2d 0 xdut.d2 0 1
ecg2g cg2g 0 xdut.vcas2 0 1
ecg2s cg2s 0 xdut.xb2 0 1
xscg2 cg2d cg2g cg2s 0 sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
ecg3d cg3d 0 xdut.d3 0 1
ecg3g cg3g 0 xdut.vcas3 0 1
ecg3s cg3s 0 xdut.xb3 0 1
xscg3 cg3d cg3g cg3s 0 sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1

.control
set num_threads=1

* SAVE LIST
* Every node voltage, since vmax_v and vmin_v read them all, plus the
* ammeters, the L_C currents and the sense units' vdss. The names come from
* an operating point at time zero, without the models' internal unknowns.
op
set filetype=ascii
write names.raw
set filetype=binary
shell tclsh $ROOT/scripts/savelist.tcl names.raw tran.cmd -also vam_vdd#branch -also vam_iref#branch -also l.xdut.xlc1.lser#branch -also l.xdut.xlc2.lser#branch -also l.xdut.xlc3.lser#branch -also '@n.xscs1.nsg13_lv_nmos[vdss]' -also '@n.xscs2.nsg13_lv_nmos[vdss]' -also '@n.xscs3.nsg13_lv_nmos[vdss]' -also '@n.xscg1.nsg13_lv_nmos[vdss]' -also '@n.xscg2.nsg13_lv_nmos[vdss]' -also '@n.xscg3.nsg13_lv_nmos[vdss]' -- tran 1n $&t_stop 0 0.93n

* Steps are capped at 0.93 ns, not a whole number of 5 GHz cycles: with a
* 1 ns cap the steps locked onto whole cycles and some bursts got only a few
* points each.
source tran.cmd
write tran.raw
let out_cos = v(rfout)*cos(2*pi*f_tone*time)
let out_sin = v(rfout)*sin(2*pi*f_tone*time)

* IDLE, HIGH GAIN
let window_start = t_high_gain - 50e-9
meas tran i_vdd_hg avg i(vam_vdd) from=$&window_start to=$&t_high_gain
meas tran i_iref_hg avg i(vam_iref) from=$&window_start to=$&t_high_gain
meas tran i_c1_hg avg i(l.xdut.xlc1.lser) from=$&window_start to=$&t_high_gain
meas tran i_c2_hg avg i(l.xdut.xlc2.lser) from=$&window_start to=$&t_high_gain
meas tran i_c3_hg avg i(l.xdut.xlc3.lser) from=$&window_start to=$&t_high_gain
meas tran v_iref_hg avg v(iref) from=$&window_start to=$&t_high_gain
meas tran vdd_hg avg v(vdd) from=$&window_start to=$&t_high_gain
let p_hg_mw = 1e3*vdd_hg*(i_vdd_hg + i_iref_hg)
* The cell current flows from XB to XA, against L_C's series branch
let i_cell1_ma = -1e3*i_c1_hg
let i_cell2_ma = -1e3*i_c2_hg
let i_cell3_ma = -1e3*i_c3_hg
let v_iref_margin_v = vdd_hg - v_iref_hg

* TONE, HIGH GAIN
let window_start = t_high_gain + 2e-9
let window_stop = window_start + 10/f_tone
meas tran hg_cos integ out_cos from=$&window_start to=$&window_stop
meas tran hg_sin integ out_sin from=$&window_start to=$&window_stop
let gain_hg_db = 20*log10(2*sqrt(hg_cos^2 + hg_sin^2)/(window_stop-window_start)/(emf_small/2))
let in_window = (time ge window_start) & (time le window_stop)
if mean(in_window)*length(in_window) < 80
  echo "tran: fewer than 8 time points a cycle in the high-gain window"
  quit 1
end

* HEADROOM, HIGH GAIN
let tones_stop = t_high_gain + 8e-9
meas tran vds_cs1_min min v(xdut.xa1) from=$&t_high_gain to=$&tones_stop
meas tran vds_cs2_min min v(xdut.xa2) from=$&t_high_gain to=$&tones_stop
meas tran vds_cs3_min min v(xdut.xa3) from=$&t_high_gain to=$&tones_stop
let vds_cg1 = v(xdut.d1) - v(xdut.xb1)
let vds_cg2 = v(xdut.d2) - v(xdut.xb2)
let vds_cg3 = v(xdut.d3) - v(xdut.xb3)
meas tran vds_cg1_min min vds_cg1 from=$&t_high_gain to=$&tones_stop
meas tran vds_cg2_min min vds_cg2 from=$&t_high_gain to=$&tones_stop
meas tran vds_cg3_min min vds_cg3 from=$&t_high_gain to=$&tones_stop
let cs_vds_min_v = min(vds_cs1_min, min(vds_cs2_min, vds_cs3_min))
let cg_vds_min_v = min(vds_cg1_min, min(vds_cg2_min, vds_cg3_min))

* MARGIN OVER VDSS, BOTH STRESS TONES
let margin_cs1 = v(xdut.xa1) - @n.xscs1.nsg13_lv_nmos[vdss]
let margin_cs2 = v(xdut.xa2) - @n.xscs2.nsg13_lv_nmos[vdss]
let margin_cs3 = v(xdut.xa3) - @n.xscs3.nsg13_lv_nmos[vdss]
let margin_cg1 = vds_cg1 - @n.xscg1.nsg13_lv_nmos[vdss]
let margin_cg2 = vds_cg2 - @n.xscg2.nsg13_lv_nmos[vdss]
let margin_cg3 = vds_cg3 - @n.xscg3.nsg13_lv_nmos[vdss]
let stress_start = t_high_gain + 4e-9
let stress_stop = t_high_gain + 8e-9 + t_edge
meas tran hg_margin_cs1 min margin_cs1 from=$&stress_start to=$&stress_stop
meas tran hg_margin_cs2 min margin_cs2 from=$&stress_start to=$&stress_stop
meas tran hg_margin_cs3 min margin_cs3 from=$&stress_start to=$&stress_stop
meas tran hg_margin_cg1 min margin_cg1 from=$&stress_start to=$&stress_stop
meas tran hg_margin_cg2 min margin_cg2 from=$&stress_start to=$&stress_stop
meas tran hg_margin_cg3 min margin_cg3 from=$&stress_start to=$&stress_stop
let stress_start = t_low_power + 4e-9
let stress_stop = t_low_power + 8e-9 + t_edge
meas tran lp_margin_cs1 min margin_cs1 from=$&stress_start to=$&stress_stop
meas tran lp_margin_cs2 min margin_cs2 from=$&stress_start to=$&stress_stop
meas tran lp_margin_cs3 min margin_cs3 from=$&stress_start to=$&stress_stop
meas tran lp_margin_cg1 min margin_cg1 from=$&stress_start to=$&stress_stop
meas tran lp_margin_cg2 min margin_cg2 from=$&stress_start to=$&stress_stop
meas tran lp_margin_cg3 min margin_cg3 from=$&stress_start to=$&stress_stop
let cs_vdss_margin_v = min(min(hg_margin_cs1, min(hg_margin_cs2, hg_margin_cs3)), min(lp_margin_cs1, min(lp_margin_cs2, lp_margin_cs3)))
let cg_vdss_margin_v = min(min(hg_margin_cg1, min(hg_margin_cg2, hg_margin_cg3)), min(lp_margin_cg1, min(lp_margin_cg2, lp_margin_cg3)))

* LOW POWER
let window_start = t_low_power - 50e-9
meas tran i_vdd_lp avg i(vam_vdd) from=$&window_start to=$&t_low_power
meas tran i_iref_lp avg i(vam_iref) from=$&window_start to=$&t_low_power
meas tran i_c1_lp avg i(l.xdut.xlc1.lser) from=$&window_start to=$&t_low_power
meas tran vdd_lp avg v(vdd) from=$&window_start to=$&t_low_power
let p_lp_mw = 1e3*vdd_lp*(i_vdd_lp + i_iref_lp)
let i_cell1_lp_ma = -1e3*i_c1_lp
let window_start = t_low_power + 2e-9
let window_stop = window_start + 10/f_tone
meas tran lp_cos integ out_cos from=$&window_start to=$&window_stop
meas tran lp_sin integ out_sin from=$&window_start to=$&window_stop
let gain_lp_db = 20*log10(2*sqrt(lp_cos^2 + lp_sin^2)/(window_stop-window_start)/(emf_small/2))
let in_window = (time ge window_start) & (time le window_stop)
if mean(in_window)*length(in_window) < 80
  echo "tran: fewer than 8 time points a cycle in the low-power window"
  quit 1
end

* OFF
let window_start = t_enable_rise - 50e-9
meas tran i_vdd_off avg i(vam_vdd) from=$&window_start to=$&t_enable_rise
meas tran i_iref_off avg i(vam_iref) from=$&window_start to=$&t_enable_rise
let i_off_ua = 1e6*(i_vdd_off + i_iref_off)

* BACK ON, LAST BURST
let window_start = t_last_burst + t_edge + 1e-9
let window_stop = window_start + 10/f_tone
meas tran back_cos integ out_cos from=$&window_start to=$&window_stop
meas tran back_sin integ out_sin from=$&window_start to=$&window_stop
let gain_re_db = 20*log10(2*sqrt(back_cos^2 + back_sin^2)/(window_stop-window_start)/(emf_small/2))
let in_window = (time ge window_start) & (time le window_stop)
if mean(in_window)*length(in_window) < 80
  echo "tran: fewer than 8 time points a cycle in the window after EN"
  quit 1
end

print p_hg_mw gain_hg_db gain_lp_db p_lp_mw i_off_ua gain_re_db
print v_iref_margin_v cs_vds_min_v cg_vds_min_v cs_vdss_margin_v cg_vdss_margin_v
print i_cell1_ma i_cell2_ma i_cell3_ma i_cell1_lp_ma
.endc
.end
