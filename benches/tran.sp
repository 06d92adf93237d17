* ANKRA transient: power-up, both modes, stress tones, EN off and back, wake-up (bench tran)

.param mode=1
.include benches/fixture.inc

* TIMELINE
* Settling times cover the bias block's EN and MODE time constant (VG
* through its series R into C_VG, about 110 ns at tt) several times over.
.param tup=1600n
.param tmode=900n
.param toff=700n
.param t1={tup}
.param t2={t1+20n}
.param t2t={t2+tmode}
.param t3={t2t+20n}
.param t4={t3+tmode}
.param t5={t4+toff}
.param fr=5e9
.param e30=0.02
.param e10=0.2
.param tr=100p

* WAKE-UP BURSTS
* A 5 GHz tone running through the whole wake-up would cost about a second of
* run time a nanosecond, so the gain is sampled by bursts instead: the first
* one spans the EN edge, the last one, tup after the edge, sets the final
* value. Each flat top holds 1 ns of settling and ten cycles, plus one spare
* (the last burst reads within 0.001 dB of its value after 2 ns).
.param tlead=3n
.param tburst=50n
.param tflat=3.2n
.param tlast={t5-tlead+tup}
.param tend={tlast+tr+tflat}
.csparam t1={t1} t2t={t2t} t5={t5} tlast={tlast} tend={tend} fr={fr} e30={e30} tr={tr}

* SUPPLY AND PINS
.param vdd_ramp=1n
vsup vdd 0 pwl(0 0 {vdd_ramp} {vdd})
ven en_src 0 pwl(0 0 {vdd_ramp} {vdd} {t4+2n} {vdd} {t4+2n+tr} 0 {t5} 0 {t5+tr} {vdd})
ren en_src en 1k noisy=0
vmode mode_src 0 pwl(0 0 {vdd_ramp} {vdd} {t2} {vdd} {t2+tr} 0 {t3} 0 {t3+tr} {vdd})
rmode mode_src mode 1k noisy=0

* RF SOURCE
* EMF envelope in volts: -30 dBm is 20 mV, -10 dBm 200 mV into 50 ohm
venv env wake pwl(0 0
+ {t1} 0 {t1+tr} {e30} {t1+4n} {e30} {t1+4n+tr} {e10} {t1+8n} {e10} {t1+8n+tr} 0
+ {t2t} 0 {t2t+tr} {e30} {t2t+4n} {e30} {t2t+4n+tr} {e10} {t2t+8n} {e10} {t2t+8n+tr} 0
+ {t4} 0 {t4+tr} {e10} {t4+40n} {e10} {t4+40n+tr} 0)
vwake wake 0 pulse(0 {e30} {t5-tlead} {tr} {tr} {tflat} {tburst})
bsrc emf 0 v = v(env)*sin(2*pi*fr*time)
rsrc emf rfin 50 noisy=0

* THE IP AND ITS LOAD
vam_vdd vdd vdd_ip 0
vam_iref iref iref_ip 0
xdut rfin rfout iref_ip en mode vdd_ip 0 ankra
rload rfout 0 50 noisy=0
cload rfout 0 100f

* HEADROOM SENSE
* One cell unit per CS and CG array, on its own nodes, copies the voltages
* of the cell's terminals, so the kit model's vdss can be saved without
* loading the IP or probing a cell device (an extracted cell renumbers
* them). The CG gate is read at vcas1..3, ahead of the cell's RC, which
* carries no DC. Under mismatch each sense unit has its own draw, a little
* apart from the cell's units.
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

* SAVED
* Every node voltage (vmax_v and vmin_v read them all), the ammeters, the
* cell currents in L_C and the sense units' vdss. The node names come from
* an operating point at time zero; the models' internal unknowns stay out.
op
set filetype=ascii
write names.raw
set filetype=binary
shell tclsh $ROOT/scripts/savelist.tcl names.raw tran.cmd -also vam_vdd#branch -also vam_iref#branch -also l.xdut.xlc1.lser#branch -also l.xdut.xlc2.lser#branch -also l.xdut.xlc3.lser#branch -also '@n.xscs1.nsg13_lv_nmos[vdss]' -also '@n.xscs2.nsg13_lv_nmos[vdss]' -also '@n.xscs3.nsg13_lv_nmos[vdss]' -also '@n.xscg1.nsg13_lv_nmos[vdss]' -also '@n.xscg2.nsg13_lv_nmos[vdss]' -also '@n.xscg3.nsg13_lv_nmos[vdss]' -- tran 1n $&tend 0 0.93n

* Steps are capped at 0.93 ns, not a whole number of 5 GHz cycles. With a
* 1 ns cap the steps locked onto whole cycles, the solver saw a standing
* tone and some bursts got a few points each.
source tran.cmd
write tran.raw
let fc = v(rfout)*cos(2*pi*fr*time)
let fs = v(rfout)*sin(2*pi*fr*time)

* IDLE, HIGH GAIN
let w0 = t1 - 50e-9
meas tran i_vdd_hg avg i(vam_vdd) from=$&w0 to=$&t1
meas tran i_iref_hg avg i(vam_iref) from=$&w0 to=$&t1
meas tran i_c1_hg avg i(l.xdut.xlc1.lser) from=$&w0 to=$&t1
meas tran i_c2_hg avg i(l.xdut.xlc2.lser) from=$&w0 to=$&t1
meas tran i_c3_hg avg i(l.xdut.xlc3.lser) from=$&w0 to=$&t1
meas tran v_iref_hg avg v(iref) from=$&w0 to=$&t1
meas tran vdd_hg avg v(vdd) from=$&w0 to=$&t1
let p_hg_mw = 1e3*vdd_hg*(i_vdd_hg + i_iref_hg)
* The cell current runs from XB to XA, against L_C's series branch
let i_cell1_ma = -1e3*i_c1_hg
let i_cell2_ma = -1e3*i_c2_hg
let i_cell3_ma = -1e3*i_c3_hg
let v_iref_margin_v = vdd_hg - v_iref_hg

* TONE, HIGH GAIN
let ta = t1 + 2e-9
let tb = ta + 10/fr
meas tran hg_c integ fc from=$&ta to=$&tb
meas tran hg_s integ fs from=$&ta to=$&tb
let gain_hg_db = 20*log10(2*sqrt(hg_c^2 + hg_s^2)/(tb-ta)/(e30/2))
let inside = (time ge ta) & (time le tb)
if mean(inside)*length(inside) < 80
  echo "tran: fewer than 8 time points a cycle in the high-gain window"
  quit 1
end

* HEADROOM, HIGH GAIN
let tc = t1 + 8e-9
meas tran cs1 min v(xdut.xa1) from=$&t1 to=$&tc
meas tran cs2 min v(xdut.xa2) from=$&t1 to=$&tc
meas tran cs3 min v(xdut.xa3) from=$&t1 to=$&tc
let vcg1 = v(xdut.d1) - v(xdut.xb1)
let vcg2 = v(xdut.d2) - v(xdut.xb2)
let vcg3 = v(xdut.d3) - v(xdut.xb3)
meas tran cg1 min vcg1 from=$&t1 to=$&tc
meas tran cg2 min vcg2 from=$&t1 to=$&tc
meas tran cg3 min vcg3 from=$&t1 to=$&tc
let cs_vds_min_v = min(cs1, min(cs2, cs3))
let cg_vds_min_v = min(cg1, min(cg2, cg3))

* MARGIN OVER VDSS, BOTH STRESS WINDOWS
let mcs1 = v(xdut.xa1) - @n.xscs1.nsg13_lv_nmos[vdss]
let mcs2 = v(xdut.xa2) - @n.xscs2.nsg13_lv_nmos[vdss]
let mcs3 = v(xdut.xa3) - @n.xscs3.nsg13_lv_nmos[vdss]
let mcg1 = vcg1 - @n.xscg1.nsg13_lv_nmos[vdss]
let mcg2 = vcg2 - @n.xscg2.nsg13_lv_nmos[vdss]
let mcg3 = vcg3 - @n.xscg3.nsg13_lv_nmos[vdss]
let sa = t1 + 4e-9
let sb = t1 + 8e-9 + tr
meas tran hcs1 min mcs1 from=$&sa to=$&sb
meas tran hcs2 min mcs2 from=$&sa to=$&sb
meas tran hcs3 min mcs3 from=$&sa to=$&sb
meas tran hcg1 min mcg1 from=$&sa to=$&sb
meas tran hcg2 min mcg2 from=$&sa to=$&sb
meas tran hcg3 min mcg3 from=$&sa to=$&sb
let sa = t2t + 4e-9
let sb = t2t + 8e-9 + tr
meas tran lcs1 min mcs1 from=$&sa to=$&sb
meas tran lcs2 min mcs2 from=$&sa to=$&sb
meas tran lcs3 min mcs3 from=$&sa to=$&sb
meas tran lcg1 min mcg1 from=$&sa to=$&sb
meas tran lcg2 min mcg2 from=$&sa to=$&sb
meas tran lcg3 min mcg3 from=$&sa to=$&sb
let cs_vdss_margin_v = min(min(hcs1, min(hcs2, hcs3)), min(lcs1, min(lcs2, lcs3)))
let cg_vdss_margin_v = min(min(hcg1, min(hcg2, hcg3)), min(lcg1, min(lcg2, lcg3)))

* LOW POWER
let w0 = t2t - 50e-9
meas tran i_vdd_lp avg i(vam_vdd) from=$&w0 to=$&t2t
meas tran i_iref_lp avg i(vam_iref) from=$&w0 to=$&t2t
meas tran i_c1_lp avg i(l.xdut.xlc1.lser) from=$&w0 to=$&t2t
meas tran vdd_lp avg v(vdd) from=$&w0 to=$&t2t
let p_lp_mw = 1e3*vdd_lp*(i_vdd_lp + i_iref_lp)
let i_cell1_lp_ma = -1e3*i_c1_lp
let ta = t2t + 2e-9
let tb = ta + 10/fr
meas tran lp_c integ fc from=$&ta to=$&tb
meas tran lp_s integ fs from=$&ta to=$&tb
let gain_lp_db = 20*log10(2*sqrt(lp_c^2 + lp_s^2)/(tb-ta)/(e30/2))
let inside = (time ge ta) & (time le tb)
if mean(inside)*length(inside) < 80
  echo "tran: fewer than 8 time points a cycle in the low-power window"
  quit 1
end

* OFF
let w0 = t5 - 50e-9
meas tran i_vdd_off avg i(vam_vdd) from=$&w0 to=$&t5
meas tran i_iref_off avg i(vam_iref) from=$&w0 to=$&t5
let i_off_ua = 1e6*(i_vdd_off + i_iref_off)

* BACK ON: THE LAST BURST
let ta = tlast + tr + 1e-9
let tb = ta + 10/fr
meas tran re_c integ fc from=$&ta to=$&tb
meas tran re_s integ fs from=$&ta to=$&tb
let gain_re_db = 20*log10(2*sqrt(re_c^2 + re_s^2)/(tb-ta)/(e30/2))
let inside = (time ge ta) & (time le tb)
if mean(inside)*length(inside) < 80
  echo "tran: fewer than 8 time points a cycle in the window after EN"
  quit 1
end

print p_hg_mw gain_hg_db gain_lp_db p_lp_mw i_off_ua gain_re_db
print v_iref_margin_v cs_vds_min_v cg_vds_min_v cs_vdss_margin_v cg_vdss_margin_v
print i_cell1_ma i_cell2_ma i_cell3_ma i_cell1_lp_ma
.endc
.end
