* wake case: the gain is in the band at once, then leaves it and comes back
*
* Hand answer: rfout = 0.5 * emf * g, g = 0.5 before EN rises at
* ten = 100.05 ns, then 1, except 0.8 (-1.9382 dB) from 505 to 530 ns. Bursts
* start at 97 + 25k ns with a 3.2 ns flat top, so with 1 ns of settling the
* windows of ten 5 GHz cycles span 98.2 + 25k to 100.2 + 25k ns, centre
* 99.2 + 25k. The last window out of the band is the one centred at
* 524.2 ns (-1.9382 dB), the next, at 549.2 ns, reads 0 dB. Interpolated:
* 524.2 + 25 (1.9382 - 0.5)/1.9382 = 542.751 ns, so t_wake = 442.70 ns. A
* reading that stopped at the first entry into the band would give about
* 0 to 25 ns.
.param ten=100.05n
vdd vdd 0 1.2
ven en 0 pwl(0 1.2 30n 1.2 30.1n 0 100n 0 100.1n 1.2)
venv env 0 pwl(0 0 100p 0.02 3.3n 0.02 3.4n 0 25n 0 r=0 td=97n)
bemf emf 0 v = v(env)*sin(2*pi*5e9*time)
bout rfout 0 v = 0.5*v(emf)*(time < ten ? 0.5 : (time > 505n && time < 530n ? 0.8 : 1))
rout rfout 0 50
.control
set num_threads=1
tran 20p 1000.3n 0 20p
write wake_dip.raw
.endc
.end
