* ankra_ind: lumped inductor model
.subckt ankra_ind a b L=1n CP=0
* R_S 1 ohm a nH, R_P 747 ohm a nH: Q 10 at 10 GHz for any L
lser a mid {L}
rser mid b {L*1e9*1.0}
rpar a b {L*1e9*747}
* winding capacitance, zero on line inductors
cpar a b {CP+1e-21}
.ends ankra_ind
