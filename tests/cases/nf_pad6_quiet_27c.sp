* 6 dB T pad at 27 C with a noiseless load: F = 1 + (4 - 1) * T/T0.
vsrc src 0 dc 0 ac 1
rsrc src in 50
rser1 in mid 16.6667
rser2 mid out 16.6667
rshunt mid 0 66.6667
rload out 0 50 noisy=0
.temp 27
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
