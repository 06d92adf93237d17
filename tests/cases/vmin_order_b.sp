* vmin case B: the lowest node of instance x1 comes last in the raw file's list
*
* Hand answers: inside x1, node alpha dips to -0.3 V at 1 ns; node zeta dips
* to -0.7 V at 1.5 ns and peaks at 1.1 V at 2.5 ns. The pin node pin dips to
* -0.8 V at 2.5 ns. The bench node bench, outside x1, goes to 1.5 V at 1 ns
* and -0.9 V at 2 ns. Every extreme sits on a PWL breakpoint.
*   -within x1:                  vmax_v = 1.1 at v(x1.zeta), 2.5 ns; vmin_v = -0.7 at v(x1.zeta), 1.5 ns
*   -within x1 -pins pin:        vmin_v = -0.8 at v(pin), 2.5 ns
vbench bench 0 pwl(0 0 1n 1.5 2n -0.9 3n 0)
rbench bench 0 1k
vpin pin 0 pwl(0 0 2.5n -0.8 3n 0)
rpin pin 0 1k
.subckt pair
valpha alpha 0 pwl(0 0 1n -0.3 3n 0)
ralpha alpha 0 1k
vzeta zeta 0 pwl(0 0 1.5n -0.7 2.5n 1.1 3n 0)
rzeta zeta 0 1k
.ends pair
x1 pair
.control
set num_threads=1
tran 10p 3n
write vmin_order_b.raw
.endc
.end
