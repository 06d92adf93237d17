* Noise figure bench body
.include benches/fixture.inc

* SUPPLY AND PINS
vsup vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k noisy=0
vmode mode_src 0 {mode*vdd}
rmode mode_src mode 1k noisy=0

* SOURCE, LOAD AND THE IP
* The load and fixture resistors are noiseless, so that only the source and
* the IP make noise. scripts/nf.tcl swaps the source's 4kTR at the
* simulation temperature for the IEEE source's at 290 K.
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
