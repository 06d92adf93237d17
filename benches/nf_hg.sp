* ANKRA noise figure, high-gain mode
.param mode=1
.include benches/nf.sp
.end
