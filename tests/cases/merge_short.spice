* merge case: one device a finger, as Magic writes them
* cell a: six 2 um fingers of M1/M2, two written source first; the switch;
* two shorted dummy fingers; a wiring capacitor and a resistor kept as they are
.subckt a G D S B
X0 D G S B sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.13u pre_layout=0 rfmode=1
X1 S G D B sg13_lv_nmos ad=3p pd=8u as=1p ps=4u w=2u l=0.13u pre_layout=0 rfmode=1
X2 D G S B sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0 rfmode=1
X3 D G S B sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0 rfmode=1
X4 S G D B sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0 rfmode=1

X6 D B S B sg13_lv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=1u l=0.5u pre_layout=0
X7 B B B B sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0
X8 B B B B sg13_lv_nmos ad=1p pd=4u as=3p ps=9u w=2u l=0.13u pre_layout=0
Cw0 D G 1.5e-15
X9 D S B rppd l=2u w=0.5u
.ends
.subckt b X Y
X0 X X Y Y sg13_lv_nmos ad=2p pd=6u as=2p ps=6u w=2u l=1u pre_layout=0
X1 Y X X Y sg13_lv_nmos ad=2p pd=6u as=2p ps=6u w=2u l=1u pre_layout=0
.ends
