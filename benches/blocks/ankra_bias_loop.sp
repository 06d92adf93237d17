* ankra_bias diode loops: impedance at IREF, nrep and pbias

* CORNER
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2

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
vsup vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
vmode mode_src 0 {vdd}
rmode mode_src mode 1k

* REFERENCE
iref_bench pref 0 100u
xmref_d pref pref vdd vdd sg13_lv_pmos w=40u l=4u ng=4
xmref_o iref pref vdd vdd sg13_lv_pmos w=40u l=4u ng=4

* BLOCK AND LOADS
xbias iref en mode vg vcas vdd 0 ankra_bias
xcvg vg 0 cap_cmim w=115.4e-6 l=115.4e-6
rchoke vdd dl 13
xload1 dl vg vcas 0 stack
xload2 dl vg vcas 0 stack
xload3 dl vg vcas 0 stack

* PROBES
* One AC ampere into each node in turn; the others stay at zero.
iac_iref 0 iref dc 0 ac 0
iac_nrep 0 xbias.nrep dc 0 ac 0
iac_pbias 0 xbias.pbias dc 0 ac 0

.option method=gear reltol=1e-4

.control
set num_threads=1

* HIGH GAIN
op
alter iac_iref acmag=0
alter iac_nrep acmag=0
alter iac_pbias acmag=0
alter iac_iref acmag=1
ac dec 50 1e4 1e11
let z = vdb(iref)
let zr = real(v(iref))
meas ac z_lo find z at=1e4 > /dev/null
meas ac z_pk max z > /dev/null
meas ac f_pk max_at z > /dev/null
meas ac zr_min min zr > /dev/null
let peak_iref_hg_db = z_pk - z_lo
let fpeak_iref_hg_mhz = 1e-6*f_pk
let re_min_iref_hg_ohm = zr_min
print peak_iref_hg_db fpeak_iref_hg_mhz re_min_iref_hg_ohm
alter iac_iref acmag=0
alter iac_nrep acmag=0
alter iac_pbias acmag=0
alter iac_nrep acmag=1
ac dec 50 1e4 1e11
let z = vdb(xbias.nrep)
let zr = real(v(xbias.nrep))
meas ac z_lo find z at=1e4 > /dev/null
meas ac z_pk max z > /dev/null
meas ac f_pk max_at z > /dev/null
meas ac zr_min min zr > /dev/null
let peak_nrep_hg_db = z_pk - z_lo
let fpeak_nrep_hg_mhz = 1e-6*f_pk
let re_min_nrep_hg_ohm = zr_min
print peak_nrep_hg_db fpeak_nrep_hg_mhz re_min_nrep_hg_ohm
alter iac_iref acmag=0
alter iac_nrep acmag=0
alter iac_pbias acmag=0
alter iac_pbias acmag=1
ac dec 50 1e4 1e11
let z = vdb(xbias.pbias)
let zr = real(v(xbias.pbias))
meas ac z_lo find z at=1e4 > /dev/null
meas ac z_pk max z > /dev/null
meas ac f_pk max_at z > /dev/null
meas ac zr_min min zr > /dev/null
let peak_pbias_hg_db = z_pk - z_lo
let fpeak_pbias_hg_mhz = 1e-6*f_pk
let re_min_pbias_hg_ohm = zr_min
print peak_pbias_hg_db fpeak_pbias_hg_mhz re_min_pbias_hg_ohm

* LOW POWER
alter vmode dc=0
op
alter iac_iref acmag=0
alter iac_nrep acmag=0
alter iac_pbias acmag=0
alter iac_iref acmag=1
ac dec 50 1e4 1e11
let z = vdb(iref)
let zr = real(v(iref))
meas ac z_lo find z at=1e4 > /dev/null
meas ac z_pk max z > /dev/null
meas ac f_pk max_at z > /dev/null
meas ac zr_min min zr > /dev/null
let peak_iref_lp_db = z_pk - z_lo
let fpeak_iref_lp_mhz = 1e-6*f_pk
let re_min_iref_lp_ohm = zr_min
print peak_iref_lp_db fpeak_iref_lp_mhz re_min_iref_lp_ohm
alter iac_iref acmag=0
alter iac_nrep acmag=0
alter iac_pbias acmag=0
alter iac_nrep acmag=1
ac dec 50 1e4 1e11
let z = vdb(xbias.nrep)
let zr = real(v(xbias.nrep))
meas ac z_lo find z at=1e4 > /dev/null
meas ac z_pk max z > /dev/null
meas ac f_pk max_at z > /dev/null
meas ac zr_min min zr > /dev/null
let peak_nrep_lp_db = z_pk - z_lo
let fpeak_nrep_lp_mhz = 1e-6*f_pk
let re_min_nrep_lp_ohm = zr_min
print peak_nrep_lp_db fpeak_nrep_lp_mhz re_min_nrep_lp_ohm
alter iac_iref acmag=0
alter iac_nrep acmag=0
alter iac_pbias acmag=0
alter iac_pbias acmag=1
ac dec 50 1e4 1e11
let z = vdb(xbias.pbias)
let zr = real(v(xbias.pbias))
meas ac z_lo find z at=1e4 > /dev/null
meas ac z_pk max z > /dev/null
meas ac f_pk max_at z > /dev/null
meas ac zr_min min zr > /dev/null
let peak_pbias_lp_db = z_pk - z_lo
let fpeak_pbias_lp_mhz = 1e-6*f_pk
let re_min_pbias_lp_ohm = zr_min
print peak_pbias_lp_db fpeak_pbias_lp_mhz re_min_pbias_lp_ohm
.endc
.end
