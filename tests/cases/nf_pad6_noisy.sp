* 6 dB T pad at 290 K with a noisy 50 ohm load: the load's noise is booked
* as the network's, F = 8 (9.03 dB).
vsrc src 0 dc 0 ac 1
rsrc src in 50
rser1 in mid 16.6667
rser2 mid out 16.6667
rshunt mid 0 66.6667
rload out 0 50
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
