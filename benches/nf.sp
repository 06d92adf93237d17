* ANKRA noise figure, high-gain mode, from .noise (bench nf_hg)
*
* IEEE noise figure with the source at T0 = 290 K (architecture, "Benches"):
* .noise refers the output noise at RFOUT to the source EMF (inoise); the
* 50 ohm source resistor is noisy at the simulation temperature, and
* scripts/nf.tcl removes its 4kTR and puts the 4kT0R of the IEEE source in
* its place. The 50 ohm load and the fixture resistors are noiseless
* (design review R6): only the source and the IP make noise. RFOUT also
* carries C_L = 100 fF, the next stage.
.param mode=1
.include benches/fixture.inc
vsup vdd 0 {vdd}

ven en_src 0 {vdd}
ren en_src en 1k noisy=0
vmode mode_src 0 {mode*vdd}
rmode mode_src mode 1k noisy=0

vsrc emf 0 dc 0 ac 1
rsrc emf rfin 50
xdut rfin rfout iref en mode vdd 0 ankra
rload rfout 0 50 noisy=0
cload rfout 0 100f

.control
set num_threads=1
noise v(rfout) vsrc dec 200 2G 10G
setplot noise1
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata nf.dat inoise_spectrum onoise_spectrum
.endc
.end
