* netcaps case: a capacitor value with a letter O in place of a zero
.subckt cell a b vss
c1 a vss 1O.5f
.ends cell
