* wake case: the gain falls to its final value after EN rises, read in bursts
*
* Hand answer: as wake_rise.sp with g = 1.5 before EN rises and
* g = 1 + 0.5 exp(-(t - ten)/tau) after, ten = 100.05 ns, tau = 100 ns. The
* gain stays within 0.5 dB of its final 0 dB once g <= 10^(0.5/20) =
* 1.059254: t_wake = tau ln(0.5/0.059254) = 213.26 ns. A reading that
* took the sign of the error, not its size, would find the gain in the band
* from the first burst.
.param ten=100.05n tau=100n
vdd vdd 0 1.2
ven en 0 pwl(0 1.2 30n 1.2 30.1n 0 100n 0 100.1n 1.2)
venv env 0 pwl(0 0 100p 0.02 3.3n 0.02 3.4n 0 25n 0 r=0 td=97n)
bemf emf 0 v = v(env)*sin(2*pi*5e9*time)
bout rfout 0 v = 0.5*v(emf)*(time < ten ? 1.5 : 1 + 0.5*exp(-(time - ten)/tau))
rout rfout 0 50
.control
set num_threads=1
tran 20p 1000.3n 0 20p
write wake_fall.raw
.endc
.end
