* ANKRA model agreement: the whole amplifier's S21 and noise, both modes
.include benches/fixture.inc
vsup vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k noisy=0
vmode mode_src 0 {vdd}
rmode mode_src mode 1k noisy=0

* S-PARAMETER PORTS
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50
cload rfout 0 100f
xdut rfin rfout iref en mode vdd 0 ankra

* NOISE COPY
* A second amplifier against a 50 ohm source; its own fixture mirror.
iref_noise pref_noise 0 100u
xmref_dn pref_noise pref_noise vdd vdd sg13_lv_pmos w=40u l=4u ng=4
xmref_on iref_noise pref_noise vdd vdd sg13_lv_pmos w=40u l=4u ng=4
vsrc emf 0 dc 0 ac 1
rsrc emf nrfin 50
xnoise nrfin nrfout iref_noise en mode vdd 0 ankra
rload nrfout 0 50 noisy=0
cnload nrfout 0 100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
foreach state 1 2
  if $state = 1
    set name = hg
  end
  if $state = 2
    set name = lp
    alter vmode dc = 0
  end
  sp lin 41 3G 7G
  wrdata sp_{$name}.dat s_2_1
  noise v(nrfout) vsrc lin 41 3G 7G
  setplot noise1
  wrdata nf_{$name}.dat inoise_spectrum onoise_spectrum
  setplot const
  destroy all
end
.endc
.end
