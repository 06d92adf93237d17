* 50 ohm in series with 0.6366 pF from the output node to ground, at 290 K,
* noiseless 50 ohm load: F = 1 + R*Rs/(R^2 + X^2), X = 1/(omega C) = 50 ohm
* at 5 GHz, so F rises across 3.1 to 7 GHz.
vsrc src 0 dc 0 ac 1
rsrc src out 50
rbranch out mid 50
cbranch mid 0 0.6366p
rload out 0 50 noisy=0
.temp 16.85
.control
set num_threads=1
noise v(out) vsrc dec 200 1G 10G
setplot noise1
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata nf.dat inoise_spectrum onoise_spectrum
.endc
.end
