* vmax case A: the highest node comes first in the raw file's list
*
* Hand answers: node top is a PWL whose peak 1.3 V sits on a breakpoint at
* 1 ns; x1.inner, a node inside a subcircuit, is 0.5 * v(top) = 0.65 V at
* most; node low stays at 0.2 V. The 0.1 ohm load makes i(vtop) reach 13 A,
* a branch current that must not count. vmax_v = 1.3 at v(top), 1 ns.
vtop top 0 pwl(0 0 1n 1.3 2n 0.4 3n 0.4)
rload top 0 0.1
vlow low 0 0.2
rlow low 0 1k
.subckt half a
e1 inner 0 a 0 0.5
r1 inner 0 1k
.ends half
x1 top half
.control
set num_threads=1
tran 10p 3n
write vmax_order_a.raw
.endc
.end
