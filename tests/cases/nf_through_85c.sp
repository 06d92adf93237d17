* Source straight into a noiseless 50 ohm load at 85 C: only the source
* makes noise, so F = 1 (0 dB) at any temperature.
vsrc src 0 dc 0 ac 1
rsrc src out 50
rload out 0 50 noisy=0
.temp 85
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
