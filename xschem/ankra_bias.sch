v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ankra_bias: bias of the three ANKRA cells. Low-voltage cascode current mirror, no feedback amplifier (design review R1).
Supply 1.08 to 1.32 V, junction -20 to 85 C. IREF: 100 uA sunk from the outside reference; EN, MODE: static CMOS inputs at VDD levels.

Schematic figures at tt, 1.2 V, 27 C, drain line 1.05 V, three cell DC stacks and C_VG = 20 pF as loads
(block benches ankra_bias_op and ankra_bias_tran, make blocks):
                               MODE=1 (high gain)     MODE=0 (low power)
  each cell (three)            3.51 mA                2.09 mA
  IREF pin                     98.8 uA at 0.561 V     99.1 uA at 0.520 V
    Mref_cg, Mref_cs           98.8 uA                58.8 uA
    Mlp_cg, Mlp_cs             0                      40.3 uA
  Mcas_pdio (Mcas_src, _lp)    39.7 uA                34.9 uA (24.8 + 10.0)
  Mcas_pout, Mcas_top, Rx      38.4 uA                34.2 uA
  inverters, switches, Rvg, Rvcas  no static current (leakage only)
  block VDD current + IREF     177 uA                 168 uA
  VG                           0.561 V                0.520 V
  VCAS                         0.896 V                0.851 V
  cell CS Vds, over vdss       0.327 V, 0.153 V       0.324 V, 0.167 V
  cell CG Vds                  0.723 V
  VDD - V(IREF)                0.639 V (design review R1: at least 0.3 V)
Corners, op bench run once outside make blocks: ss, 1.08 V, -20 C: 3.35 / 1.99 mA, VDD - V(IREF) 0.443 V,
CS 0.113 V over vdss, VCAS 0.912 V; ff, 1.32 V, 85 C: 3.67 / 2.19 mA, VDD - V(IREF) 0.847 V, CS 0.183 V over vdss.

EN falls: Mtg_en opens the diode, Moff_vg pulls vg_int to VSS and VG falls through Rvg into C_VG (tau 110 ns at tt);
Mbyp_vcas opens, Moff_vcas pulls vcas_int to VSS and VCAS falls through Rvcas, 115 ns after VG (half values, tran).
Off (EN=0): every internal node is switched to a rail (IREF and pbias to VDD, all others to VSS), VG and VCAS end at VSS;
IREF sinks 0.45 nA and VDD gives 0.85 nA (1.3 nA together), each cell draws 2 nA (tran, tt).
EN rises: the diode closes, VG comes back through Rvg; each cell at 3.51 mA again 1.4 us later (tran).
Power-up with EN and MODE high: each cell at 3.51 mA 1.4 us after the 1 ns VDD ramp (tran).
MODE=0: the Mlp_cg gate goes from VSS to VCAS and adds one 5 um cell finger to the diode (11.65 um in all);
Mcas_src_lp keeps the VCAS leg current, so VCAS moves by 45 mV only.} -1000 -1650 0 0 0.25 0.25 {}
T {Ports, in the order of the symbol} -1000 -1040 0 0 0.25 0.25 {}
C {iopin.sym} -1000 -1000 0 0 {name=p1 lab=IREF}
C {iopin.sym} -1000 -960 0 0 {name=p2 lab=EN}
C {iopin.sym} -1000 -920 0 0 {name=p3 lab=MODE}
C {iopin.sym} -1000 -880 0 0 {name=p4 lab=VG}
C {iopin.sym} -1000 -840 0 0 {name=p5 lab=VCAS}
C {iopin.sym} -1000 -800 0 0 {name=p6 lab=VDD}
C {iopin.sym} -1000 -760 0 0 {name=p7 lab=VSS}
T {EN and MODE decode} -700 -760 0 0 0.3 0.3 {}
T {reference replica: low-voltage cascode diode} -100 -760 0 0 0.3 0.3 {}
T {MODE gate of the low-power cascodes} 700 -760 0 0 0.3 0.3 {}
T {EN gate of the diode, VG filter} 1100 -760 0 0 0.3 0.3 {}
T {VCAS leg: PMOS mirror into a CG replica over Rx} 1500 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -600 0 0 {name=Minv_en_p
l=0.13u
w=1u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N -580 -630 -580 -650 {lab=VDD}
C {lab_pin.sym} -580 -650 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -620 -600 0 0 {name=l2 sig_type=std_logic lab=EN}
N -580 -570 -580 -550 {lab=en_b}
C {lab_pin.sym} -580 -550 0 1 {name=l3 sig_type=std_logic lab=en_b}
N -580 -600 -460 -600 {lab=VDD}
C {lab_pin.sym} -460 -600 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {EN inverter: minimum logic size;
static input, drives switch gates only} -670 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -300 0 0 {name=Minv_en_n
l=0.13u
w=0.5u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N -580 -330 -580 -350 {lab=en_b}
C {lab_pin.sym} -580 -350 0 1 {name=l5 sig_type=std_logic lab=en_b}
C {lab_pin.sym} -620 -300 0 0 {name=l6 sig_type=std_logic lab=EN}
N -580 -270 -580 -250 {lab=VSS}
C {lab_pin.sym} -580 -250 0 1 {name=l7 sig_type=std_logic lab=VSS}
N -580 -300 -460 -300 {lab=VSS}
C {lab_pin.sym} -460 -300 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {EN inverter, pull-down} -670 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 0 0 0 {name=Minv_mode_p
l=0.13u
w=1u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N -580 -30 -580 -50 {lab=VDD}
C {lab_pin.sym} -580 -50 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -620 0 0 0 {name=l10 sig_type=std_logic lab=MODE}
N -580 30 -580 50 {lab=mode_b}
C {lab_pin.sym} -580 50 0 1 {name=l11 sig_type=std_logic lab=mode_b}
N -580 0 -460 0 {lab=VDD}
C {lab_pin.sym} -460 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {MODE inverter: minimum logic size} -670 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 300 0 0 {name=Minv_mode_n
l=0.13u
w=0.5u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N -580 270 -580 250 {lab=mode_b}
C {lab_pin.sym} -580 250 0 1 {name=l13 sig_type=std_logic lab=mode_b}
C {lab_pin.sym} -620 300 0 0 {name=l14 sig_type=std_logic lab=MODE}
N -580 330 -580 350 {lab=VSS}
C {lab_pin.sym} -580 350 0 1 {name=l15 sig_type=std_logic lab=VSS}
N -580 300 -460 300 {lab=VSS}
C {lab_pin.sym} -460 300 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {MODE inverter, pull-down} -670 375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=Moff_iref
l=0.13u
w=0.5u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N 20 -630 20 -650 {lab=VDD}
C {lab_pin.sym} 20 -650 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -600 0 0 {name=l18 sig_type=std_logic lab=EN}
N 20 -570 20 -550 {lab=IREF}
C {lab_pin.sym} 20 -550 0 1 {name=l19 sig_type=std_logic lab=IREF}
N 20 -600 140 -600 {lab=VDD}
C {lab_pin.sym} 140 -600 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {EN=0: holds IREF at VDD, so the pin
sinks nothing; smallest size (pA when on)} -70 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=Mref_cg
l=0.13u
w=6.65u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N 20 -330 20 -350 {lab=IREF}
C {lab_pin.sym} 20 -350 0 1 {name=l21 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -20 -300 0 0 {name=l22 sig_type=std_logic lab=vcas_int}
N 20 -270 20 -250 {lab=x_ref}
C {lab_pin.sym} 20 -250 0 1 {name=l23 sig_type=std_logic lab=x_ref}
N 20 -300 140 -300 {lab=VSS}
C {lab_pin.sym} 140 -300 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {replica of the cell CG at the density
of Mref_cs: x_ref sits where the
cell's CS drain sits
op: 98.8 uA (MODE=1), 58.8 uA (MODE=0);
x_ref 0.300 V / 0.293 V} -70 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mref_cs
l=0.13u
w=6.65u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N 20 -30 20 -50 {lab=x_ref}
C {lab_pin.sym} 20 -50 0 1 {name=l25 sig_type=std_logic lab=x_ref}
C {lab_pin.sym} -20 0 0 0 {name=l26 sig_type=std_logic lab=vg_int}
N 20 30 20 50 {lab=VSS}
C {lab_pin.sym} 20 50 0 1 {name=l27 sig_type=std_logic lab=VSS}
N 20 0 140 0 {lab=VSS}
C {lab_pin.sym} 140 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {replica of the cell CS, diode through
Mref_cg: V(IREF) = one VGS; width
trimmed to 3.5 mA per cell (op bench)
op: 98.8 uA / 58.8 uA; V(IREF) = vg_int =
0.561 V / 0.520 V} -70 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=Moff_x_ref
l=0.13u
w=0.5u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N 20 270 20 250 {lab=x_ref}
C {lab_pin.sym} 20 250 0 1 {name=l29 sig_type=std_logic lab=x_ref}
C {lab_pin.sym} -20 300 0 0 {name=l30 sig_type=std_logic lab=en_b}
N 20 330 20 350 {lab=VSS}
C {lab_pin.sym} 20 350 0 1 {name=l31 sig_type=std_logic lab=VSS}
N 20 300 140 300 {lab=VSS}
C {lab_pin.sym} 140 300 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {EN=0: x_ref to VSS; smallest size} -70 375 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=Ciref
model=cap_cmim
w=25e-6
l=25e-6
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
N 0 570 0 550 {lab=IREF}
C {lab_pin.sym} 0 550 0 1 {name=l33 sig_type=std_logic lab=IREF}
N 0 630 0 650 {lab=VSS}
C {lab_pin.sym} 0 650 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {0.94 pF: dominant pole of the diode
loop at IREF; Z(IREF) rolls off with no
resonant peak (AC study outside the
benches: tt, ss_cold, ff_hot, both modes)} -70 675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=Mlp_cg
l=0.13u
w=5u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N 420 -330 420 -350 {lab=IREF}
C {lab_pin.sym} 420 -350 0 1 {name=l35 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 380 -300 0 0 {name=l36 sig_type=std_logic lab=vcas_lp}
N 420 -270 420 -250 {lab=x_lp}
C {lab_pin.sym} 420 -250 0 1 {name=l37 sig_type=std_logic lab=x_lp}
N 420 -300 540 -300 {lab=VSS}
C {lab_pin.sym} 540 -300 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {low-power cascode, one 5 um cell
finger; its gate is VCAS (MODE=0)
or VSS (MODE=1)} 330 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Mlp_cs
l=0.13u
w=5u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N 420 -30 420 -50 {lab=x_lp}
C {lab_pin.sym} 420 -50 0 1 {name=l39 sig_type=std_logic lab=x_lp}
C {lab_pin.sym} 380 0 0 0 {name=l40 sig_type=std_logic lab=vg_int}
N 420 30 420 50 {lab=VSS}
C {lab_pin.sym} 420 50 0 1 {name=l41 sig_type=std_logic lab=VSS}
N 420 0 540 0 {lab=VSS}
C {lab_pin.sym} 540 0 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {MODE leg: one 5 um cell finger;
11.65 um of diode: 2.1 mA per cell
op: 0 / 40.3 uA} 330 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=Moff_x_lp
l=0.13u
w=0.5u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N 420 270 420 250 {lab=x_lp}
C {lab_pin.sym} 420 250 0 1 {name=l43 sig_type=std_logic lab=x_lp}
C {lab_pin.sym} 380 300 0 0 {name=l44 sig_type=std_logic lab=en_b}
N 420 330 420 350 {lab=VSS}
C {lab_pin.sym} 420 350 0 1 {name=l45 sig_type=std_logic lab=VSS}
N 420 300 540 300 {lab=VSS}
C {lab_pin.sym} 540 300 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {EN=0: x_lp to VSS; smallest size} 330 375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -600 0 0 {name=Mtg_lp_p
l=0.13u
w=1u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N 820 -630 820 -650 {lab=vcas_int}
C {lab_pin.sym} 820 -650 0 1 {name=l47 sig_type=std_logic lab=vcas_int}
C {lab_pin.sym} 780 -600 0 0 {name=l48 sig_type=std_logic lab=MODE}
N 820 -570 820 -550 {lab=vcas_lp}
C {lab_pin.sym} 820 -550 0 1 {name=l49 sig_type=std_logic lab=vcas_lp}
N 820 -600 940 -600 {lab=VDD}
C {lab_pin.sym} 940 -600 0 1 {name=l50 sig_type=std_logic lab=VDD}
T {MODE gate, PMOS half: passes
VCAS near 0.9 V; gate-only load} 730 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -300 0 0 {name=Mtg_lp_n
l=0.13u
w=1u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N 820 -330 820 -350 {lab=vcas_lp}
C {lab_pin.sym} 820 -350 0 1 {name=l51 sig_type=std_logic lab=vcas_lp}
C {lab_pin.sym} 780 -300 0 0 {name=l52 sig_type=std_logic lab=mode_b}
N 820 -270 820 -250 {lab=vcas_int}
C {lab_pin.sym} 820 -250 0 1 {name=l53 sig_type=std_logic lab=vcas_int}
N 820 -300 940 -300 {lab=VSS}
C {lab_pin.sym} 940 -300 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {MODE gate, NMOS half} 730 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=Moff_vcas_lp
l=0.13u
w=0.5u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N 820 -30 820 -50 {lab=vcas_lp}
C {lab_pin.sym} 820 -50 0 1 {name=l55 sig_type=std_logic lab=vcas_lp}
C {lab_pin.sym} 780 0 0 0 {name=l56 sig_type=std_logic lab=MODE}
N 820 30 820 50 {lab=VSS}
C {lab_pin.sym} 820 50 0 1 {name=l57 sig_type=std_logic lab=VSS}
N 820 0 940 0 {lab=VSS}
C {lab_pin.sym} 940 0 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {MODE=1: low-power cascode
gates to VSS} 730 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -600 0 0 {name=Mtg_en_p
l=0.13u
w=4u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N 1220 -630 1220 -650 {lab=IREF}
C {lab_pin.sym} 1220 -650 0 1 {name=l59 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1180 -600 0 0 {name=l60 sig_type=std_logic lab=en_b}
N 1220 -570 1220 -550 {lab=vg_int}
C {lab_pin.sym} 1220 -550 0 1 {name=l61 sig_type=std_logic lab=vg_int}
N 1220 -600 1340 -600 {lab=VDD}
C {lab_pin.sym} 1340 -600 0 1 {name=l62 sig_type=std_logic lab=VDD}
T {EN gate of the diode, PMOS half:
no DC current; Ron keeps the
vg_int pole above the IREF pole} 1130 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -300 0 0 {name=Mtg_en_n
l=0.13u
w=2u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N 1220 -330 1220 -350 {lab=vg_int}
C {lab_pin.sym} 1220 -350 0 1 {name=l63 sig_type=std_logic lab=vg_int}
C {lab_pin.sym} 1180 -300 0 0 {name=l64 sig_type=std_logic lab=EN}
N 1220 -270 1220 -250 {lab=IREF}
C {lab_pin.sym} 1220 -250 0 1 {name=l65 sig_type=std_logic lab=IREF}
N 1220 -300 1340 -300 {lab=VSS}
C {lab_pin.sym} 1340 -300 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {EN gate of the diode, NMOS half} 1130 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=Moff_vg
l=0.13u
w=2u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N 1220 -30 1220 -50 {lab=vg_int}
C {lab_pin.sym} 1220 -50 0 1 {name=l67 sig_type=std_logic lab=vg_int}
C {lab_pin.sym} 1180 0 0 0 {name=l68 sig_type=std_logic lab=en_b}
N 1220 30 1220 50 {lab=VSS}
C {lab_pin.sym} 1220 50 0 1 {name=l69 sig_type=std_logic lab=VSS}
N 1220 0 1340 0 {lab=VSS}
C {lab_pin.sym} 1340 0 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {EN=0: vg_int to VSS; Ron about
0.3 kohm, small against Rvg} 1130 75 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=Rvg
w=0.5e-6
l=9.45e-6
model=rppd
body=VSS
spiceprefix=X
b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
N 1200 270 1200 250 {lab=vg_int}
C {lab_pin.sym} 1200 250 0 1 {name=l71 sig_type=std_logic lab=vg_int}
N 1200 330 1200 350 {lab=VG}
C {lab_pin.sym} 1200 350 0 1 {name=l72 sig_type=std_logic lab=VG}
T {5.0 kohm rppd: VG falls with
Rvg * C_VG = 100 ns (4.5 kohm,
>= 70 ns at res_bcs); no DC current
op: VG 0.561 V / 0.520 V} 1130 375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -600 0 0 {name=Moff_pbias
l=0.13u
w=0.5u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N 1620 -630 1620 -650 {lab=VDD}
C {lab_pin.sym} 1620 -650 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 -600 0 0 {name=l74 sig_type=std_logic lab=EN}
N 1620 -570 1620 -550 {lab=pbias}
C {lab_pin.sym} 1620 -550 0 1 {name=l75 sig_type=std_logic lab=pbias}
N 1620 -600 1740 -600 {lab=VDD}
C {lab_pin.sym} 1740 -600 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {EN=0: pbias to VDD, PMOS
mirror off; smallest size} 1530 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -300 0 0 {name=Mcas_src_cas
l=0.13u
w=1.67u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N 1620 -330 1620 -350 {lab=pbias}
C {lab_pin.sym} 1620 -350 0 1 {name=l77 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1580 -300 0 0 {name=l78 sig_type=std_logic lab=vcas_lp}
N 1620 -270 1620 -250 {lab=y_lp}
C {lab_pin.sym} 1620 -250 0 1 {name=l79 sig_type=std_logic lab=y_lp}
N 1620 -300 1740 -300 {lab=VSS}
C {lab_pin.sym} 1740 -300 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {MODE=0 only (gate vcas_lp):
switches Mcas_src_lp in} 1530 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=Mcas_src_lp
l=0.13u
w=1.67u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N 1620 -30 1620 -50 {lab=y_lp}
C {lab_pin.sym} 1620 -50 0 1 {name=l81 sig_type=std_logic lab=y_lp}
C {lab_pin.sym} 1580 0 0 0 {name=l82 sig_type=std_logic lab=vg_int}
N 1620 30 1620 50 {lab=VSS}
C {lab_pin.sym} 1620 50 0 1 {name=l83 sig_type=std_logic lab=VSS}
N 1620 0 1740 0 {lab=VSS}
C {lab_pin.sym} 1740 0 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {MODE=0: 2/3 of Mcas_src, so the
VCAS leg keeps its current when
vg_int drops in low power
op: 0 / 10.0 uA} 1530 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=Moff_y_lp
l=0.13u
w=0.5u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N 1620 270 1620 250 {lab=y_lp}
C {lab_pin.sym} 1620 250 0 1 {name=l85 sig_type=std_logic lab=y_lp}
C {lab_pin.sym} 1580 300 0 0 {name=l86 sig_type=std_logic lab=en_b}
N 1620 330 1620 350 {lab=VSS}
C {lab_pin.sym} 1620 350 0 1 {name=l87 sig_type=std_logic lab=VSS}
N 1620 300 1740 300 {lab=VSS}
C {lab_pin.sym} 1740 300 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {EN=0: y_lp to VSS; smallest size} 1530 375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -600 0 0 {name=Mcas_pdio
l=0.5u
w=40u
ng=8
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N 2020 -630 2020 -650 {lab=VDD}
C {lab_pin.sym} 2020 -650 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 -600 0 0 {name=l90 sig_type=std_logic lab=pbias}
N 2020 -570 2020 -550 {lab=pbias}
C {lab_pin.sym} 2020 -550 0 1 {name=l91 sig_type=std_logic lab=pbias}
N 2020 -600 2140 -600 {lab=VDD}
C {lab_pin.sym} 2140 -600 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {PMOS mirror diode, 40/0.5 um:
weak inversion, low Vdsat for
Mcas_pout} 1930 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=Mcas_src
l=0.13u
w=2.5u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N 2020 -30 2020 -50 {lab=pbias}
C {lab_pin.sym} 2020 -50 0 1 {name=l93 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1980 0 0 0 {name=l94 sig_type=std_logic lab=vg_int}
N 2020 30 2020 50 {lab=VSS}
C {lab_pin.sym} 2020 50 0 1 {name=l95 sig_type=std_logic lab=VSS}
N 2020 0 2140 0 {lab=VSS}
C {lab_pin.sym} 2140 0 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {half a 5 um cell finger at the
replica density: the VCAS leg
current, about 39 uA
op: 39.7 uA / 24.8 uA; pbias 0.745 V} 1930 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -600 0 0 {name=Mcas_pout
l=0.5u
w=40u
ng=8
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N 2420 -630 2420 -650 {lab=VDD}
C {lab_pin.sym} 2420 -650 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 -600 0 0 {name=l98 sig_type=std_logic lab=pbias}
N 2420 -570 2420 -550 {lab=vcas_int}
C {lab_pin.sym} 2420 -550 0 1 {name=l99 sig_type=std_logic lab=vcas_int}
N 2420 -600 2540 -600 {lab=VDD}
C {lab_pin.sym} 2540 -600 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {PMOS mirror output: saturated
with 0.17 V of Vsd at ss, 1.08 V
op: 38.4 uA / 34.2 uA} 2330 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -300 0 0 {name=Mcas_top
l=0.13u
w=2.5u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N 2420 -330 2420 -350 {lab=vcas_int}
C {lab_pin.sym} 2420 -350 0 1 {name=l101 sig_type=std_logic lab=vcas_int}
C {lab_pin.sym} 2380 -300 0 0 {name=l102 sig_type=std_logic lab=vcas_int}
N 2420 -270 2420 -250 {lab=vcas_mid}
C {lab_pin.sym} 2420 -250 0 1 {name=l103 sig_type=std_logic lab=vcas_mid}
N 2420 -300 2540 -300 {lab=VSS}
C {lab_pin.sym} 2540 -300 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {diode replica of the cell CG at
its density: VCAS = VGS(CG) +
V(vcas_mid)
op: 38.4 uA / 34.2 uA; vcas_mid 0.298 V,
VCAS 0.896 V / 0.851 V} 2330 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 0 0 0 {name=Rx
w=0.5e-6
l=15e-6
model=rppd
body=VSS
spiceprefix=X
b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
N 2400 -30 2400 -50 {lab=vcas_mid}
C {lab_pin.sym} 2400 -50 0 1 {name=l105 sig_type=std_logic lab=vcas_mid}
N 2400 30 2400 50 {lab=VSS}
C {lab_pin.sym} 2400 50 0 1 {name=l106 sig_type=std_logic lab=VSS}
T {7.85 kohm rppd: 39 uA * Rx = 0.3 V,
about Vdsat(CS) + 0.12 V; flat over
temperature, unlike a triode MOS} 2330 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=Moff_vcas
l=0.13u
w=0.5u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N 2420 270 2420 250 {lab=vcas_int}
C {lab_pin.sym} 2420 250 0 1 {name=l107 sig_type=std_logic lab=vcas_int}
C {lab_pin.sym} 2380 300 0 0 {name=l108 sig_type=std_logic lab=en_b}
N 2420 330 2420 350 {lab=VSS}
C {lab_pin.sym} 2420 350 0 1 {name=l109 sig_type=std_logic lab=VSS}
N 2420 300 2540 300 {lab=VSS}
C {lab_pin.sym} 2540 300 0 1 {name=l110 sig_type=std_logic lab=VSS}
T {EN=0: vcas_int to VSS;
VCAS follows through Rvcas} 2330 375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -600 0 0 {name=Mbyp_vcas
l=0.13u
w=2u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N 2820 -630 2820 -650 {lab=vcas_int}
C {lab_pin.sym} 2820 -650 0 1 {name=l111 sig_type=std_logic lab=vcas_int}
C {lab_pin.sym} 2780 -600 0 0 {name=l112 sig_type=std_logic lab=en_b}
N 2820 -570 2820 -550 {lab=VCAS}
C {lab_pin.sym} 2820 -550 0 1 {name=l113 sig_type=std_logic lab=VCAS}
N 2820 -600 2940 -600 {lab=VDD}
C {lab_pin.sym} 2940 -600 0 1 {name=l114 sig_type=std_logic lab=VDD}
T {EN=1: bypasses Rvcas, VCAS rises
with vcas_int; EN=0: open, VCAS
falls through Rvcas} 2730 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 -300 0 0 {name=Rvcas
w=0.5e-6
l=78e-6
model=rppd
body=VSS
spiceprefix=X
b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
N 2800 -330 2800 -350 {lab=vcas_int}
C {lab_pin.sym} 2800 -350 0 1 {name=l115 sig_type=std_logic lab=vcas_int}
N 2800 -270 2800 -250 {lab=VCAS}
C {lab_pin.sym} 2800 -250 0 1 {name=l116 sig_type=std_logic lab=VCAS}
T {40.2 kohm rppd: with the cells'
6 pF, VCAS falls with 240 ns,
after VG (100 ns); no DC current} 2730 -225 0 0 0.2 0.2 {}
