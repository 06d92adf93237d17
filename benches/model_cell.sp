* ANKRA model parameters: one cell on the bias block, two-port Y at its line taps
.include benches/fixture.inc
vsup vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k noisy=0
vmode mode_src 0 {vdd}
rmode mode_src mode 1k noisy=0

* BIAS AND ITS WIRING AS IN THE TOP LEVEL
xbias iref en mode vg_bias vcas_bias vdd 0 ankra_bias
xlwvg vg_bias vg ankra_ind L=0.5n
xcwvg vg_bias 0 cparasitic c=40f
xcvg vg 0 cap_cmim w=115.4u l=115.4u
xlwvc vcas_bias vcas_bus ankra_ind L=0.2n
xcwvc vcas_bus 0 cparasitic c=40f
xlwv1 vcas_bus vcas1 ankra_ind L=0.2n
xlwv2 vcas_bus vcas2 ankra_ind L=0.2n
xlwv3 vcas_bus vcas3 ankra_ind L=0.2n
xcwv1 vcas1 0 cparasitic c=20f
xcwv2 vcas2 0 cparasitic c=20f
xcwv3 vcas3 0 cparasitic c=20f

* CHOKE, ALL THREE CELL CURRENTS
xlch vdd d0 ankra_ind L=13n CP=40f

* CELL UNDER TEST
* Straps and L_C as in the top level; ports at the line taps. Bench bias
* tees (1 mH, 1 F) carry the DC and hide the bench from the ports.
xrg1 tap_g gate1 Rparasitic R=0.15
xcell1 gate1 drain1 xa1 xb1 vcas1 src1 ankra_cell
xrd1 drain1 tap_d Rparasitic R=0.2
xrs1 src1 0 Rparasitic R=0.2
xrc1 xa1 xl1 Rparasitic R=0.44
xlc1 xl1 xb1 ankra_ind L=0.42n
lteeg vg tap_g 1m
lteed d0 tap_d_dc 1m
vcell tap_d_dc tap_d 0
cportg tap_g portg 1
cportd tap_d portd 1
vportg portg 0 dc 0 ac 1
vportd portd 0 dc 0 ac 0

* THE OTHER TWO CELLS, DC ONLY
xcell2 gate2 drain2 xa2 xb2 vcas2 0 ankra_cell
xlc2 xa2 xb2 ankra_ind L=0.42n
lteeg2 vg gate2 1m
lteed2 d0 drain2 1m
xcell3 gate3 drain3 xa3 xb3 vcas3 0 ankra_cell
xlc3 xa3 xb3 ankra_ind L=0.42n
lteeg3 vg gate3 1m
lteed3 d0 drain3 1m

* KIT PASSIVES OF THE LINES, ONE OF EACH SIZE
vpc816 pc816 0 dc 0 ac 1
xc816 pc816 0 cap_cmim w=81.6u l=81.6u
vpc851 pc851 0 dc 0 ac 1
xc851 pc851 0 cap_cmim w=8.51u l=8.51u
vpc1042 pc1042 0 dc 0 ac 1
xc1042 pc1042 0 cap_cmim w=10.42u l=10.42u
vpc995 pc995 0 dc 0 ac 1
xc995 pc995 0 cap_cmim w=9.95u l=9.95u
vpc156 pc156 0 dc 0 ac 1
xc156 pc156 0 cap_cmim w=15.6u l=15.6u
vpc257 pc257 0 dc 0 ac 1
xc257 pc257 0 cap_cmim w=2.57u l=2.57u
vpc1154 pc1154 0 dc 0 ac 1
xc1154 pc1154 0 cap_cmim w=115.4u l=115.4u
vpterm pterm 0 dc 0 ac 1
xrterm pterm pterm_far 0 rppd w=10u l=1.39u b=0
vpterm_far pterm_far 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

* PASSIVES
op
ac lin 41 3G 7G
let y_c816 = -i(vpc816)
let y_c851 = -i(vpc851)
let y_c1042 = -i(vpc1042)
let y_c995 = -i(vpc995)
let y_c156 = -i(vpc156)
let y_c257 = -i(vpc257)
let y_c1154 = -i(vpc1154)
let y_term_in = -i(vpterm)
let y_term_through = i(vpterm_far)
wrdata passives.dat y_c816 y_c851 y_c1042 y_c995 y_c156 y_c257 y_c1154 y_term_in y_term_through

* HIGH GAIN, LOW POWER, OFF
foreach state 1 2 3
  if $state = 1
    set name = hg
  end
  if $state = 2
    set name = lp
    alter vmode dc = 0
  end
  if $state = 3
    set name = off
    alter ven dc = 0
  end
  op
  let i_cell = i(vcell)
  echo "i_cell_{$name} = $&i_cell"
  alter @vportg[acmag] = 1
  alter @vportd[acmag] = 0
  ac lin 41 3G 7G
  let y11 = -i(vportg)/v(tap_g)
  let y21 = -i(vportd)/v(tap_g)
  wrdata y_gate_{$name}.dat y11 y21
  alter @vportg[acmag] = 0
  alter @vportd[acmag] = 1
  ac lin 41 3G 7G
  let y12 = -i(vportg)/v(tap_d)
  let y22 = -i(vportd)/v(tap_d)
  wrdata y_drain_{$name}.dat y12 y22
end
.endc
.end
