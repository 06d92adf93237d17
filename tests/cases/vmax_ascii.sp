* vmax case: an ASCII raw file, which vmax.tcl must refuse (the bench writes binary)
vtop top 0 pwl(0 0 1n 1.0)
rtop top 0 1k
.control
set num_threads=1
set filetype=ascii
tran 10p 1n
write vmax_ascii.raw
.endc
.end
