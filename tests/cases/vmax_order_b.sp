* vmax case B: the highest node is inside a subcircuit and comes last
*
* Hand answers: node drive is a PWL whose peak 0.7 V sits on a breakpoint at
* 1.5 ns; x1.inner = 2 * v(drive) peaks at 1.4 V at 1.5 ns; node steady
* stays at 1.0 V. vmax_v = 1.4 at v(x1.inner), 1.5 ns.
vsteady steady 0 1.0
rsteady steady 0 1k
vdrive drive 0 pwl(0 0 1.5n 0.7 3n 0.1)
rdrive drive 0 1k
.subckt twice a
e1 inner 0 a 0 2
r1 inner 0 1k
.ends twice
x1 drive twice
.control
set num_threads=1
tran 10p 3n
write vmax_order_b.raw
.endc
.end
