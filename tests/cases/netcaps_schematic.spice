* netcaps case: a small schematic cell, ports a b vss, inner net mid and a
* capacitor of its own (cpad, which must never come twice)
.subckt cell a b vss
xm1 mid a vss vss nmos_unit w=1u l=0.13u
r1 mid b 100
cpad mid vss 1f
.ends cell
