* wake case: the gain rises to its final value after EN rises, read in bursts
*
* Hand answer: rfout = 0.5 * emf * g, g = 0.5 before EN rises and
* g = 1 - 0.5 exp(-(t - ten)/tau) after, ten = 100.05 ns (EN crosses half of
* vdd half way up its 100 ps edge), tau = 100 ns. The final gain is 0 dB
* (g is 1 to 2e-5 at 1 us). The gain stays within 0.5 dB of it once
* g >= 10^(-0.5/20) = 0.944061: t_wake = tau ln(0.5/0.055939) = 219.03 ns.
* The bursts come every 25 ns, so the script interpolates between window
* centres 25 ns apart (about 1 ns off on this curve). EN falls at 30 ns
* before it rises: a figure taken from that edge would read 70 ns more.
.param ten=100.05n tau=100n
vdd vdd 0 1.2
ven en 0 pwl(0 1.2 30n 1.2 30.1n 0 100n 0 100.1n 1.2)
venv env 0 pwl(0 0 100p 0.02 3.3n 0.02 3.4n 0 25n 0 r=0 td=97n)
bemf emf 0 v = v(env)*sin(2*pi*5e9*time)
bout rfout 0 v = 0.5*v(emf)*(time < ten ? 0.5 : 1 - 0.5*exp(-(time - ten)/tau))
rout rfout 0 50
.control
set num_threads=1
tran 20p 1000.3n 0 20p
write wake_rise.raw
.endc
.end
