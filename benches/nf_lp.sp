* ANKRA noise figure, low-power mode
.param mode=0
.include benches/nf.sp
.end
