* ANKRA S-parameters, high-gain mode
.param mode=1
.include benches/sp.sp
.end
