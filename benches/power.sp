* ANKRA supply power in both modes, at the operating point
.param mode=1
.include benches/fixture.inc

* SUPPLY AND PINS
vsup vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k noisy=0
vmode mode_src 0 {mode*vdd}
rmode mode_src mode 1k noisy=0

* THE IP AND ITS LOAD
* The ammeters are placed as in the tran bench, so that power is the IP's
* VDD current plus the reference current that it sinks, times VDD.
vam_vdd vdd vdd_ip 0
vam_iref iref iref_ip 0
vsrc emf 0 0
rsrc emf rfin 50 noisy=0
xdut rfin rfout iref_ip en mode vdd_ip 0 ankra
rload rfout 0 50 noisy=0
cload rfout 0 100f

.control
set num_threads=1

* HIGH GAIN
op
let p_hg_mw = 1e3*v(vdd)*(i(vam_vdd) + i(vam_iref))
let i_vdd_hg_ma = 1e3*i(vam_vdd)
let i_iref_hg_ua = 1e6*i(vam_iref)
print p_hg_mw i_vdd_hg_ma i_iref_hg_ua

* LOW POWER
alter vmode dc=0
op
let p_lp_mw = 1e3*v(vdd)*(i(vam_vdd) + i(vam_iref))
let i_vdd_lp_ma = 1e3*i(vam_vdd)
let i_iref_lp_ua = 1e6*i(vam_iref)
print p_lp_mw i_vdd_lp_ma i_iref_lp_ua
.endc
.end
