* savelist case: the save script run inside ngspice
*
* An RC ladder with a named inductor: the operating point lists v(in),
* v(mid), v(out) and the branch currents of vin and l1. The script saves
* the three nodes and, by -also, l1's current, then runs the transient, so
* tran.raw holds time and exactly those four vectors (the current written
* as i(l1)).
vin in 0 pwl(0 0 1n 1)
r1 in mid 1k
l1 mid out 1n
c1 out 0 1p
.control
op
set filetype=ascii
write names.raw
set filetype=binary
shell tclsh ../../../scripts/savelist.tcl names.raw tran.cmd -also l1#branch -- tran 10p 3n
source tran.cmd
write tran.raw
.endc
.end
