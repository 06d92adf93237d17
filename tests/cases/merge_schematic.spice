* merge case: schematic of two cells
* cell a: two CS units of ng=3 (six fingers), one switch of ng=1
.subckt a G D S B
XM1 D G S B sg13_lv_nmos w=6u l=0.13u ng=3 rfmode=1
XM2 D G S B sg13_lv_nmos w=6u l=0.13u ng=3 rfmode=1
XM3 D B S B sg13_lv_pmos w=1u l=0.5u ng=1
.ends
* cell b: one device of ng=2
.subckt b X Y
XMb X X Y Y sg13_lv_nmos w=4u l=1u ng=2
.ends
