* vmin case A: the lowest node of instance x1 comes first in the raw file's list
*
* Hand answers: inside x1, node alpha dips to -0.6 V at 1 ns and peaks at
* 1.2 V at 2 ns; node zeta dips to -0.2 V at 1.5 ns. The pin node pin dips
* to -0.1 V. The bench node bench, outside x1, goes to 1.5 V at 1 ns and
* -0.9 V at 2 ns. Every extreme sits on a PWL breakpoint.
*   every node:                  vmax_v = 1.5 at v(bench), 1 ns; vmin_v = -0.9 at v(bench), 2 ns
*   -within x1 -pins pin:        vmax_v = 1.2 at v(x1.alpha), 2 ns; vmin_v = -0.6 at v(x1.alpha), 1 ns
vbench bench 0 pwl(0 0 1n 1.5 2n -0.9 3n 0)
rbench bench 0 1k
vpin pin 0 pwl(0 0 1n -0.1 3n 0.05)
rpin pin 0 1k
.subckt pair
valpha alpha 0 pwl(0 0 1n -0.6 2n 1.2 3n 0)
ralpha alpha 0 1k
vzeta zeta 0 pwl(0 0 1.5n -0.2 3n 0)
rzeta zeta 0 1k
.ends pair
x1 pair
.control
set num_threads=1
tran 10p 3n
write vmin_order_a.raw
.endc
.end
