* ankra_ind: the one lumped inductor model of ANKRA, used for every inductor.
*
* Specification, "The IP": every inductor is a lumped model with a Q of 10 at
* 10 GHz, outside the drawn core. Architecture, "Inductor model":
*   R_S = 1 ohm per nH   series metal loss (TopMetal2, 11 mohm/sq, about
*                        90 squares per nH); sets a choke's DC drop
*   R_P = 747 ohm per nH across both ends (substrate and skin loss lumped)
* so that the whole, Z = (R_S + j omega L) || R_P, has Q = Im Z / Re Z of
* 10.0 at 10 GHz (9.995 for any L), 13.5 at 5 GHz, 12.9 at 3.1 GHz and 5.7
* at 20 GHz.
*
* CP is the winding's own shunt capacitance, across both ends. It is zero for
* the line inductors, whose plate and wire capacitance is counted in the line
* sections' shunt C; the choke carries an estimate of its winding (see
* spice/ankra.spice).
*
* Usage: xl a b ankra_ind L=1.6n [CP=0]

.subckt ankra_ind a b L=1n CP=0
lser a mid {L}
rser mid b {L*1e9*1.0}
rpar a b {L*1e9*747}
cpar a b {CP+1e-21}
.ends ankra_ind
