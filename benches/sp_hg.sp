* ANKRA S-parameters, high-gain mode (MODE=1): bench sp_hg
.param mode=1
.include benches/sp.sp
.end
