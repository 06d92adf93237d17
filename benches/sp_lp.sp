* ANKRA S-parameters, low-power mode (MODE=0): bench sp_lp
.param mode=0
.include benches/sp.sp
.end
