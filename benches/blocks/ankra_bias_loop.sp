* ankra_bias diode loop: the impedance at IREF over frequency (block bench ankra_bias_loop)
*
* The reference replica closes a loop: IREF drives the gate of Mref_cs
* through the EN gate, and Mref_cg's drain is the IREF node. An AC current
* into IREF reads that loop's impedance; a peak over its low-frequency value
* is the loop's lack of phase margin (design failure: 12 dB of peaking near
* 2 GHz at ss cold before Ciref). Same fixture and loads as ankra_bias_op,
* at tt, 1.2 V, 27 C; the operating point from .op (the log must not say
* that it fell back to a transient one).
*
* Prints: peak_hg_db, peak_lp_db (the peak of |Z(IREF)| over its value at
* 10 kHz, high gain and low power, 10 kHz to 100 GHz).

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
.param vdl={vdd-0.15}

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
vsup vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
vmode mode_src 0 {vdd}
rmode mode_src mode 1k
* 100 uA into a PMOS diode from VDD, mirrored into the IREF pin
iref_bench pref 0 100u
iac 0 iref dc 0 ac 1
xmref_d pref pref vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xmref_o iref_src pref vdd vdd sg13_lv_pmos w=10u l=1u ng=2

* ---- the block, its ammeters, its loads -------------------------------------
vam_vdd vdd vdd_ip 0
vam_iref iref_src iref 0
xbias iref en mode vg vcas vdd_ip 0 ankra_bias
xcvg vg 0 cap_cmim w=115.4e-6 l=115.4e-6
vdline dl 0 {vdl}
vam_d1 dl d1 0
vam_d2 dl d2 0
vam_d3 dl d3 0
xload1 d1 vg vcas 0 cell_dc
xload2 d2 vg vcas 0 cell_dc
xload3 d3 vg vcas 0 cell_dc

.option method=gear reltol=1e-4

.control
set num_threads=1
* high gain (MODE=1), then low power (MODE=0)
op
ac dec 50 1e4 1e11
let z = vdb(iref)
meas ac z_lo_hg find z at=1e4
meas ac z_pk_hg max z
let peak_hg_db = z_pk_hg - z_lo_hg
print peak_hg_db
alter vmode dc=0
op
ac dec 50 1e4 1e11
let z = vdb(iref)
meas ac z_lo_lp find z at=1e4
meas ac z_pk_lp max z
let peak_lp_db = z_pk_lp - z_lo_lp
print peak_lp_db
.endc
.end
