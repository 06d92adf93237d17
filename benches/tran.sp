* ANKRA transient: power-up, both modes, stress tones, EN off and back (bench tran)
*
* The sequence of the architecture, "Benches", with the fix of design
* review R7 (the stress tone in both modes; EN falls from high gain with the
* tone on; MODE and EN rise with VDD up):
*   0        VDD ramps in 1 ns, EN and MODE high (they follow VDD)
*   t1-50n   idle power, high gain, before any tone: p_hg_mw, cell currents
*   t1       -30 dBm at 5 GHz: gain_hg_db; then -10 dBm stress
*   t2       MODE falls; idle power p_lp_mw; -30 dBm: gain_lp_db; stress
*   t3       MODE rises; at t4 a -10 dBm tone, and EN falls with it on
*   t5-50n   off: i_off_ua
*   t5       EN rises; at t6 -30 dBm: gain_re_db (the amplifier returns)
* Gain = 20 log10 of the RFOUT amplitude over half the source EMF, by
* Fourier over whole cycles (ten cycles at 5 GHz, after 2 ns of settling).
* vmax_v, the highest voltage on every net of the run, comes from
* scripts/vmax.tcl on the run's raw file (the post of this bench).
* Idle currents come from this transient, never from an operating point.
*
* 50 ohm source, 50 ohm and C_L = 100 fF load; EN and MODE through 1 kohm
* with 100 ps edges (architecture, "Benches").

.param mode=1
.include benches/fixture.inc

* ---- timeline ----------------------------------------------------------------
* Settling times cover the bias block's EN and MODE time constant (VG
* through its series R into C_VG, about 110 ns at tt) several times over:
* the bias bench showed the cells within 0.07 % of their current 1 us after
* power-up, and within 0.1 % 700 ns after a MODE edge.
.param tup=1000n
.param tmode=700n
.param toff=700n
.param t1={tup}
.param t2={t1+20n}
.param t2t={t2+tmode}
.param t3={t2t+20n}
.param t4={t3+tmode}
.param t5={t4+toff}
.param t6={t5+tup}
.param tend={t6+6n}
.param fr=5e9
* source EMF amplitudes: P_avail = E^2/(8*50): -30 dBm -> 20 mV, -10 dBm -> 200 mV
.param e30=0.02
.param e10=0.2
.param tr=100p
.csparam t1={t1} t2t={t2t} t5={t5} t6={t6} tend={tend} fr={fr} e30={e30}

* ---- supply, pins ---------------------------------------------------------------
.param vdd_ramp=1n
vsup vdd 0 pwl(0 0 {vdd_ramp} {vdd})
* EN: high with VDD, falls at t4+2n, rises at t5
ven en_src 0 pwl(0 0 {vdd_ramp} {vdd} {t4+2n} {vdd} {t4+2n+tr} 0 {t5} 0 {t5+tr} {vdd})
ren en_src en 1k noisy=0
* MODE: high with VDD, falls at t2, rises at t3
vmode mode_src 0 pwl(0 0 {vdd_ramp} {vdd} {t2} {vdd} {t2+tr} 0 {t3} 0 {t3+tr} {vdd})
rmode mode_src mode 1k noisy=0

* ---- RF source: a 5 GHz tone under a stepped envelope (volts of EMF) ---------
venv env 0 pwl(0 0
+ {t1} 0 {t1+tr} {e30} {t1+4n} {e30} {t1+4n+tr} {e10} {t1+8n} {e10} {t1+8n+tr} 0
+ {t2t} 0 {t2t+tr} {e30} {t2t+4n} {e30} {t2t+4n+tr} {e10} {t2t+8n} {e10} {t2t+8n+tr} 0
+ {t4} 0 {t4+tr} {e10} {t4+40n} {e10} {t4+40n+tr} 0
+ {t6} 0 {t6+tr} {e30} {tend} {e30})
bsrc emf 0 v = v(env)*sin(2*pi*fr*time)
rsrc emf rfin 50 noisy=0

* ---- the IP, its ammeters, its load ----------------------------------------
vam_vdd vdd vdd_ip 0
vam_iref iref iref_ip 0
xdut rfin rfout iref_ip en mode vdd_ip 0 ankra
rload rfout 0 50 noisy=0
cload rfout 0 100f

* Fourier products of the output, for the gain measures
bfc fc 0 v = v(rfout)*cos(2*pi*fr*time)
bfs fs 0 v = v(rfout)*sin(2*pi*fr*time)
rfc fc 0 1g noisy=0
rfs fs 0 1g noisy=0

.control
set num_threads=1
tran 1n $&tend 0 1n
* ---- idle power and bias, high gain (50 ns before the first tone) ----
let w0 = t1 - 50e-9
meas tran i_vdd_hg avg i(vam_vdd) from=$&w0 to=$&t1
meas tran i_iref_hg avg i(vam_iref) from=$&w0 to=$&t1
meas tran i_c1_hg avg i(l.xdut.xlc1.lser) from=$&w0 to=$&t1
meas tran i_c2_hg avg i(l.xdut.xlc2.lser) from=$&w0 to=$&t1
meas tran i_c3_hg avg i(l.xdut.xlc3.lser) from=$&w0 to=$&t1
meas tran v_iref_hg avg v(iref) from=$&w0 to=$&t1
meas tran vdd_hg avg v(vdd) from=$&w0 to=$&t1
let p_hg_mw = 1e3*vdd_hg*(i_vdd_hg + i_iref_hg)
* L_C's series branch runs from the CS drain (xa) to the CG source (xb):
* the cell current flows against it.
let i_cell1_ma = -1e3*i_c1_hg
let i_cell2_ma = -1e3*i_c2_hg
let i_cell3_ma = -1e3*i_c3_hg
let v_iref_margin_v = vdd_hg - v_iref_hg
* ---- high-gain tone: ten cycles after 2 ns ----
let ta = t1 + 2e-9
let tb = ta + 10/fr
meas tran hg_c integ v(fc) from=$&ta to=$&tb
meas tran hg_s integ v(fs) from=$&ta to=$&tb
let gain_hg_db = 20*log10(2*sqrt(hg_c^2 + hg_s^2)/(tb-ta)/(e30/2))
* headroom over the high-gain tone and stress windows (design review R1)
let tc = t1 + 8e-9
meas tran cs1 min v(xdut.xa1) from=$&t1 to=$&tc
meas tran cs2 min v(xdut.xa2) from=$&t1 to=$&tc
meas tran cs3 min v(xdut.xa3) from=$&t1 to=$&tc
let vcg1 = v(xdut.d1) - v(xdut.xb1)
meas tran cg1 min vcg1 from=$&t1 to=$&tc
let vcg2 = v(xdut.d2) - v(xdut.xb2)
meas tran cg2 min vcg2 from=$&t1 to=$&tc
let vcg3 = v(xdut.d3) - v(xdut.xb3)
meas tran cg3 min vcg3 from=$&t1 to=$&tc
let cs_vds_min_v = min(cs1, min(cs2, cs3))
let cg_vds_min_v = min(cg1, min(cg2, cg3))
* ---- low power: idle and tone ----
let w0 = t2t - 50e-9
meas tran i_vdd_lp avg i(vam_vdd) from=$&w0 to=$&t2t
meas tran i_iref_lp avg i(vam_iref) from=$&w0 to=$&t2t
meas tran i_c1_lp avg i(l.xdut.xlc1.lser) from=$&w0 to=$&t2t
meas tran vdd_lp avg v(vdd) from=$&w0 to=$&t2t
let p_lp_mw = 1e3*vdd_lp*(i_vdd_lp + i_iref_lp)
let i_cell1_lp_ma = -1e3*i_c1_lp
let ta = t2t + 2e-9
let tb = ta + 10/fr
meas tran lp_c integ v(fc) from=$&ta to=$&tb
meas tran lp_s integ v(fs) from=$&ta to=$&tb
let gain_lp_db = 20*log10(2*sqrt(lp_c^2 + lp_s^2)/(tb-ta)/(e30/2))
* ---- off: IP supply current plus the reference current it sinks ----
let w0 = t5 - 50e-9
meas tran i_vdd_off avg i(vam_vdd) from=$&w0 to=$&t5
meas tran i_iref_off avg i(vam_iref) from=$&w0 to=$&t5
let i_off_ua = 1e6*(i_vdd_off + i_iref_off)
* ---- EN back: the amplifier returns ----
let ta = t6 + 2e-9
let tb = ta + 10/fr
meas tran re_c integ v(fc) from=$&ta to=$&tb
meas tran re_s integ v(fs) from=$&ta to=$&tb
let gain_re_db = 20*log10(2*sqrt(re_c^2 + re_s^2)/(tb-ta)/(e30/2))
print p_hg_mw gain_hg_db gain_lp_db p_lp_mw i_off_ua gain_re_db
print v_iref_margin_v cs_vds_min_v cg_vds_min_v
print i_cell1_ma i_cell2_ma i_cell3_ma i_cell1_lp_ma
write tran.raw
.endc
.end
