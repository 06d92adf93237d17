* ANKRA S-parameters, low-power mode
.param mode=0
.include benches/sp.sp
.end
