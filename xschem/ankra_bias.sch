v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ankra_bias: low-voltage cascode mirror for the three cells, no feedback amplifier.
IREF (100 uA sunk) is multiplied on the PMOS side into a replica of two cell units; MODE switches the replica's current.

tt, 1.2 V, 27 C, three ankra_cell loads:
                          MODE=1 (high gain)   MODE=0 (low power)
  each cell               3.995 mA             2.096 mA
  replica (Mrep_cs1+2)    788 uA               408 uA
  IREF pin, nref          0.503 V, 0.499 V     same
  Mref, Mturn, Mpy, Mls   99.7, 100.3, 13.9, 10.9 uA
  pbias, pcas, p_lp       0.701 V, 0.533 V, 1.021 V
  Mp_in, Mp_lp, Mp_hg     114, 419, 381 uA     114, 419, 0 uA
  Mp_cas, Mcas (VCAS leg) 38.3 uA              39.3 uA
  nrep, VG (vg_int)       0.705 V, 0.566 V     0.654 V, 0.516 V
  x_rep, cell XA          0.396 V, 0.414 V     0.365 V, 0.391 V
  VCAS, vcas_mid          1.011 V, 0.403 V     0.925 V, 0.323 V
  block VDD + IREF        1.051 mA             0.672 mA

EN=0: IREF held at VDD by Moff_iref; nref, vg_int, x_rep, vcas_int at VSS; pbias, p_in, p_lp, p_hg at VDD;
nturn_s low through Moff_turn. VG falls through Rvg into C_VG first, VCAS through Rvcas after it.} -1000 -1900 0 0 0.25 0.25 {}
T {Ports, in the order of the symbol} -1000 -1040 0 0 0.25 0.25 {}
C {iopin.sym} -1000 -1000 0 0 {name=p1 lab=IREF}
C {iopin.sym} -1000 -960 0 0 {name=p2 lab=EN}
C {iopin.sym} -1000 -920 0 0 {name=p3 lab=MODE}
C {iopin.sym} -1000 -880 0 0 {name=p4 lab=VG}
C {iopin.sym} -1000 -840 0 0 {name=p5 lab=VCAS}
C {iopin.sym} -1000 -800 0 0 {name=p6 lab=VDD}
C {iopin.sym} -1000 -760 0 0 {name=p7 lab=VSS}
T {EN and MODE decode} -670 -780 0 0 0.3 0.3 {}
T {IREF input} -270 -780 0 0 0.3 0.3 {}
T {turnaround} 130 -780 0 0 0.3 0.3 {}
T {PMOS multiplier input} 530 -780 0 0 0.3 0.3 {}
T {replica supply, both modes} 930 -780 0 0 0.3 0.3 {}
T {replica supply, high gain} 1330 -780 0 0 0.3 0.3 {}
T {MODE gate, EN pull-ups} 1730 -780 0 0 0.3 0.3 {}
T {replica: two cell units} 2130 -780 0 0 0.3 0.3 {}
T {level shift, VG filter} 2530 -780 0 0 0.3 0.3 {}
T {VCAS leg} 2930 -780 0 0 0.3 0.3 {}
T {VCAS switch} 3330 -780 0 0 0.3 0.3 {}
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
T {EN inverter: drives switch gates only} -670 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -300 0 0 {name=Minv_en_n
l=0.13u
w=1u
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
T {MODE inverter: logic size} -670 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 300 0 0 {name=Minv_mode_n
l=0.13u
w=1u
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
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -600 0 0 {name=Msw_ref_n
l=0.13u
w=60u
ng=6
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N -180 -630 -180 -650 {lab=IREF}
C {lab_pin.sym} -180 -650 0 1 {name=l17 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -220 -600 0 0 {name=l18 sig_type=std_logic lab=EN}
N -180 -570 -180 -550 {lab=nref}
C {lab_pin.sym} -180 -550 0 1 {name=l19 sig_type=std_logic lab=nref}
N -180 -600 -60 -600 {lab=VSS}
C {lab_pin.sym} -60 -600 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {EN gate in the reference path, with
Msw_ref_p: 74 mV drop at ss 1.08 V -20 C;
wider would leak more at ff 85 C} -270 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -300 0 0 {name=Msw_ref_p
l=0.13u
w=60u
ng=6
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N -180 -330 -180 -350 {lab=IREF}
C {lab_pin.sym} -180 -350 0 1 {name=l21 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -220 -300 0 0 {name=l22 sig_type=std_logic lab=en_b}
N -180 -270 -180 -250 {lab=nref}
C {lab_pin.sym} -180 -250 0 1 {name=l23 sig_type=std_logic lab=nref}
N -180 -300 -60 -300 {lab=VDD}
C {lab_pin.sym} -60 -300 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {EN gate, PMOS half} -270 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 0 0 0 {name=Moff_iref
l=0.13u
w=1u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N -180 -30 -180 -50 {lab=VDD}
C {lab_pin.sym} -180 -50 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -220 0 0 0 {name=l26 sig_type=std_logic lab=EN}
N -180 30 -180 50 {lab=IREF}
C {lab_pin.sym} -180 50 0 1 {name=l27 sig_type=std_logic lab=IREF}
N -180 0 -60 0 {lab=VDD}
C {lab_pin.sym} -60 0 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {EN=0: IREF to VDD, so the
reference has no headroom and stops} -270 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 300 0 0 {name=Mref_t
l=1u
w=200u
ng=20
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N -180 270 -180 250 {lab=nref}
C {lab_pin.sym} -180 250 0 1 {name=l29 sig_type=std_logic lab=nref}
C {lab_pin.sym} -220 300 0 0 {name=l30 sig_type=std_logic lab=nref}
N -180 330 -180 350 {lab=nref_s}
C {lab_pin.sym} -180 350 0 1 {name=l31 sig_type=std_logic lab=nref_s}
N -180 300 -60 300 {lab=VSS}
C {lab_pin.sym} -60 300 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {self-cascode top: holds nref_s near
0.23 V so that Mref sees one Vds
0.499 V at 99.7 uA} -270 375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 600 0 0 {name=Mref
l=4u
w=30u
ng=10
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N -180 570 -180 550 {lab=nref_s}
C {lab_pin.sym} -180 550 0 1 {name=l33 sig_type=std_logic lab=nref_s}
C {lab_pin.sym} -220 600 0 0 {name=l34 sig_type=std_logic lab=nref}
N -180 630 -180 650 {lab=VSS}
C {lab_pin.sym} -180 650 0 1 {name=l35 sig_type=std_logic lab=VSS}
N -180 600 -60 600 {lab=VSS}
C {lab_pin.sym} -60 600 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {reference input: 120 um2 for the match,
3 um fingers; IREF pin at one gate
voltage, 0.50 V tt, 0.58 V ss -20 C} -270 675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -600 0 0 {name=Moff_nref
l=0.13u
w=1u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N 220 -630 220 -650 {lab=nref}
C {lab_pin.sym} 220 -650 0 1 {name=l37 sig_type=std_logic lab=nref}
C {lab_pin.sym} 180 -600 0 0 {name=l38 sig_type=std_logic lab=en_b}
N 220 -570 220 -550 {lab=VSS}
C {lab_pin.sym} 220 -550 0 1 {name=l39 sig_type=std_logic lab=VSS}
N 220 -600 340 -600 {lab=VSS}
C {lab_pin.sym} 340 -600 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {EN=0: nref to VSS} 130 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -300 0 0 {name=Mturn_t
l=1u
w=200u
ng=20
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N 220 -330 220 -350 {lab=pbias}
C {lab_pin.sym} 220 -350 0 1 {name=l41 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 180 -300 0 0 {name=l42 sig_type=std_logic lab=nref}
N 220 -270 220 -250 {lab=nturn_s}
C {lab_pin.sym} 220 -250 0 1 {name=l43 sig_type=std_logic lab=nturn_s}
N 220 -300 340 -300 {lab=VSS}
C {lab_pin.sym} 340 -300 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {copy of Mref_t: its drain pbias
moves with VDD, nturn_s does not} 130 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Mturn
l=4u
w=30u
ng=10
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N 220 -30 220 -50 {lab=nturn_s}
C {lab_pin.sym} 220 -50 0 1 {name=l45 sig_type=std_logic lab=nturn_s}
C {lab_pin.sym} 180 0 0 0 {name=l46 sig_type=std_logic lab=nref}
N 220 30 220 50 {lab=VSS}
C {lab_pin.sym} 220 50 0 1 {name=l47 sig_type=std_logic lab=VSS}
N 220 0 340 0 {lab=VSS}
C {lab_pin.sym} 340 0 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {turnaround, equal to Mref:
100 uA into the PMOS input} 130 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=Moff_turn
l=10u
w=0.5u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N 220 270 220 250 {lab=nturn_s}
C {lab_pin.sym} 220 250 0 1 {name=l49 sig_type=std_logic lab=nturn_s}
C {lab_pin.sym} 180 300 0 0 {name=l50 sig_type=std_logic lab=en_b}
N 220 330 220 350 {lab=VSS}
C {lab_pin.sym} 220 350 0 1 {name=l51 sig_type=std_logic lab=VSS}
N 220 300 340 300 {lab=VSS}
C {lab_pin.sym} 340 300 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {EN=0: nturn_s low through a weak device;
it settles about 55 mV up at ff 85 C,
so Mturn_t holds off with Vgs below 0} 130 375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=Mpy
l=4u
w=3.75u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N 220 570 220 550 {lab=pcas}
C {lab_pin.sym} 220 550 0 1 {name=l53 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 180 600 0 0 {name=l54 sig_type=std_logic lab=nref}
N 220 630 220 650 {lab=VSS}
C {lab_pin.sym} 220 650 0 1 {name=l55 sig_type=std_logic lab=VSS}
N 220 600 340 600 {lab=VSS}
C {lab_pin.sym} 340 600 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {13.9 uA through Ry, part of the
multiplier input (114 uA, 19 uA a unit)} 130 675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=Mp_in
l=1u
w=120u
ng=12
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N 620 -630 620 -650 {lab=VDD}
C {lab_pin.sym} 620 -650 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -600 0 0 {name=l58 sig_type=std_logic lab=pbias}
N 620 -570 620 -550 {lab=p_in}
C {lab_pin.sym} 620 -550 0 1 {name=l59 sig_type=std_logic lab=p_in}
N 620 -600 740 -600 {lab=VDD}
C {lab_pin.sym} 740 -600 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {multiplier input: 6 units of 20u/1u
(10 um fingers), 120 um2} 530 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=Mpc_in
l=0.5u
w=120u
ng=12
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N 620 -330 620 -350 {lab=p_in}
C {lab_pin.sym} 620 -350 0 1 {name=l61 sig_type=std_logic lab=p_in}
C {lab_pin.sym} 580 -300 0 0 {name=l62 sig_type=std_logic lab=pcas}
N 620 -270 620 -250 {lab=pbias}
C {lab_pin.sym} 620 -250 0 1 {name=l63 sig_type=std_logic lab=pbias}
N 620 -300 740 -300 {lab=VDD}
C {lab_pin.sym} 740 -300 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {input cascode: every unit sits at
the same Vsd, 0.18 V at tt} 530 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 20 0 0 {name=Ry
w=0.5e-6
l=23.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
N 600 -10 600 -30 {lab=pbias}
C {lab_pin.sym} 600 -30 0 1 {name=l65 sig_type=std_logic lab=pbias}
N 600 50 600 70 {lab=pcas}
C {lab_pin.sym} 600 70 0 1 {name=l66 sig_type=std_logic lab=pcas}
T {12 kohm rppd: cascode gates 0.17 V
under the unit gates} 530 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 340 0 0 {name=Mp_cas
l=1u
w=40u
ng=4
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N 620 310 620 290 {lab=VDD}
C {lab_pin.sym} 620 290 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 340 0 0 {name=l68 sig_type=std_logic lab=pbias}
N 620 370 620 390 {lab=vcas_int}
C {lab_pin.sym} 620 390 0 1 {name=l69 sig_type=std_logic lab=vcas_int}
N 620 340 740 340 {lab=VDD}
C {lab_pin.sym} 740 340 0 1 {name=l70 sig_type=std_logic lab=VDD}
T {2 units, 38 uA into the VCAS leg;
no cascode, so VCAS comes within
80 to 105 mV of VDD at 1.08 V} 530 415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 660 0 0 {name=Moff_pbias
l=0.13u
w=1u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N 620 630 620 610 {lab=VDD}
C {lab_pin.sym} 620 610 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 660 0 0 {name=l72 sig_type=std_logic lab=EN}
N 620 690 620 710 {lab=pbias}
C {lab_pin.sym} 620 710 0 1 {name=l73 sig_type=std_logic lab=pbias}
N 620 660 740 660 {lab=VDD}
C {lab_pin.sym} 740 660 0 1 {name=l74 sig_type=std_logic lab=VDD}
T {EN=0: PMOS gates to VDD} 530 735 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -600 0 0 {name=Mp_lp
l=1u
w=440u
ng=44
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N 1020 -630 1020 -650 {lab=VDD}
C {lab_pin.sym} 1020 -650 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 -600 0 0 {name=l76 sig_type=std_logic lab=pbias}
N 1020 -570 1020 -550 {lab=p_lp}
C {lab_pin.sym} 1020 -550 0 1 {name=l77 sig_type=std_logic lab=p_lp}
N 1020 -600 1140 -600 {lab=VDD}
C {lab_pin.sym} 1140 -600 0 1 {name=l78 sig_type=std_logic lab=VDD}
T {22 units: 419 uA to the replica
in both modes} 930 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=Mpc_lp
l=0.5u
w=440u
ng=44
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N 1020 -330 1020 -350 {lab=p_lp}
C {lab_pin.sym} 1020 -350 0 1 {name=l79 sig_type=std_logic lab=p_lp}
C {lab_pin.sym} 980 -300 0 0 {name=l80 sig_type=std_logic lab=pcas}
N 1020 -270 1020 -250 {lab=nrep}
C {lab_pin.sym} 1020 -250 0 1 {name=l81 sig_type=std_logic lab=nrep}
N 1020 -300 1140 -300 {lab=VDD}
C {lab_pin.sym} 1140 -300 0 1 {name=l82 sig_type=std_logic lab=VDD}
T {their cascode, 20u/0.5u a unit} 930 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=Moff_plp
l=0.13u
w=1u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N 1020 -30 1020 -50 {lab=VDD}
C {lab_pin.sym} 1020 -50 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l84 sig_type=std_logic lab=EN}
N 1020 30 1020 50 {lab=p_lp}
C {lab_pin.sym} 1020 50 0 1 {name=l85 sig_type=std_logic lab=p_lp}
N 1020 0 1140 0 {lab=VDD}
C {lab_pin.sym} 1140 0 0 1 {name=l86 sig_type=std_logic lab=VDD}
T {EN=0: p_lp to VDD} 930 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=Moff_pin
l=0.13u
w=1u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N 1020 270 1020 250 {lab=VDD}
C {lab_pin.sym} 1020 250 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 300 0 0 {name=l88 sig_type=std_logic lab=EN}
N 1020 330 1020 350 {lab=p_in}
C {lab_pin.sym} 1020 350 0 1 {name=l89 sig_type=std_logic lab=p_in}
N 1020 300 1140 300 {lab=VDD}
C {lab_pin.sym} 1140 300 0 1 {name=l90 sig_type=std_logic lab=VDD}
T {EN=0: p_in to VDD} 930 375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -600 0 0 {name=Mp_hg
l=1u
w=400u
ng=40
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N 1420 -630 1420 -650 {lab=VDD}
C {lab_pin.sym} 1420 -650 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 -600 0 0 {name=l92 sig_type=std_logic lab=pbias}
N 1420 -570 1420 -550 {lab=p_hg}
C {lab_pin.sym} 1420 -550 0 1 {name=l93 sig_type=std_logic lab=p_hg}
N 1420 -600 1540 -600 {lab=VDD}
C {lab_pin.sym} 1540 -600 0 1 {name=l94 sig_type=std_logic lab=VDD}
T {20 units: 381 uA more in high gain;
22 and 22 + 20 set 2.1 and 4.0 mA} 1330 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 0 {name=Mpc_hg
l=0.5u
w=400u
ng=40
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N 1420 -330 1420 -350 {lab=p_hg}
C {lab_pin.sym} 1420 -350 0 1 {name=l95 sig_type=std_logic lab=p_hg}
C {lab_pin.sym} 1380 -300 0 0 {name=l96 sig_type=std_logic lab=pcas_hg}
N 1420 -270 1420 -250 {lab=nrep}
C {lab_pin.sym} 1420 -250 0 1 {name=l97 sig_type=std_logic lab=nrep}
N 1420 -300 1540 -300 {lab=VDD}
C {lab_pin.sym} 1540 -300 0 1 {name=l98 sig_type=std_logic lab=VDD}
T {their cascode; MODE=0 turns it off,
so the units' Vsd and current fall to 0} 1330 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=Moff_phg
l=0.13u
w=1u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N 1420 -30 1420 -50 {lab=VDD}
C {lab_pin.sym} 1420 -50 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 0 0 0 {name=l100 sig_type=std_logic lab=EN}
N 1420 30 1420 50 {lab=p_hg}
C {lab_pin.sym} 1420 50 0 1 {name=l101 sig_type=std_logic lab=p_hg}
N 1420 0 1540 0 {lab=VDD}
C {lab_pin.sym} 1540 0 0 1 {name=l102 sig_type=std_logic lab=VDD}
T {EN=0: p_hg to VDD} 1330 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -600 0 0 {name=Mtg_mode_n
l=0.13u
w=1u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N 1820 -630 1820 -650 {lab=pcas_hg}
C {lab_pin.sym} 1820 -650 0 1 {name=l103 sig_type=std_logic lab=pcas_hg}
C {lab_pin.sym} 1780 -600 0 0 {name=l104 sig_type=std_logic lab=MODE}
N 1820 -570 1820 -550 {lab=pcas}
C {lab_pin.sym} 1820 -550 0 1 {name=l105 sig_type=std_logic lab=pcas}
N 1820 -600 1940 -600 {lab=VSS}
C {lab_pin.sym} 1940 -600 0 1 {name=l106 sig_type=std_logic lab=VSS}
T {MODE=1: passes pcas (0.53 V)
to the HG cascode gates} 1730 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -300 0 0 {name=Mtg_mode_p
l=0.13u
w=1u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N 1820 -330 1820 -350 {lab=pcas}
C {lab_pin.sym} 1820 -350 0 1 {name=l107 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 1780 -300 0 0 {name=l108 sig_type=std_logic lab=mode_b}
N 1820 -270 1820 -250 {lab=pcas_hg}
C {lab_pin.sym} 1820 -250 0 1 {name=l109 sig_type=std_logic lab=pcas_hg}
N 1820 -300 1940 -300 {lab=VDD}
C {lab_pin.sym} 1940 -300 0 1 {name=l110 sig_type=std_logic lab=VDD}
T {MODE gate, PMOS half} 1730 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=Moff_hg
l=0.13u
w=1u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N 1820 -30 1820 -50 {lab=VDD}
C {lab_pin.sym} 1820 -50 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l112 sig_type=std_logic lab=MODE}
N 1820 30 1820 50 {lab=pcas_hg}
C {lab_pin.sym} 1820 50 0 1 {name=l113 sig_type=std_logic lab=pcas_hg}
N 1820 0 1940 0 {lab=VDD}
C {lab_pin.sym} 1940 0 0 1 {name=l114 sig_type=std_logic lab=VDD}
T {MODE=0: HG cascode gates to VDD} 1730 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2200 -600 0 0 {name=Mrep_cg1 model=sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng rfmode=@rfmode"}
N 2220 -630 2220 -650 {lab=nrep}
C {lab_pin.sym} 2220 -650 0 1 {name=l115 sig_type=std_logic lab=nrep}
C {lab_pin.sym} 2180 -600 0 0 {name=l116 sig_type=std_logic lab=vcas_int}
N 2220 -570 2220 -550 {lab=x_rep}
C {lab_pin.sym} 2220 -550 0 1 {name=l117 sig_type=std_logic lab=x_rep}
N 2220 -600 2340 -600 {lab=VSS}
C {lab_pin.sym} 2340 -600 0 1 {name=l118 sig_type=std_logic lab=VSS}
T {cell CG unit at VCAS: x_rep sits
where the cells' XA sits} 2130 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2200 -300 0 0 {name=Mrep_cg2 model=sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng rfmode=@rfmode"}
N 2220 -330 2220 -350 {lab=nrep}
C {lab_pin.sym} 2220 -350 0 1 {name=l119 sig_type=std_logic lab=nrep}
C {lab_pin.sym} 2180 -300 0 0 {name=l120 sig_type=std_logic lab=vcas_int}
N 2220 -270 2220 -250 {lab=x_rep}
C {lab_pin.sym} 2220 -250 0 1 {name=l121 sig_type=std_logic lab=x_rep}
N 2220 -300 2340 -300 {lab=VSS}
C {lab_pin.sym} 2340 -300 0 1 {name=l122 sig_type=std_logic lab=VSS}
T {second CG unit} 2130 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2200 0 0 0 {name=Mrep_cs1 model=sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng rfmode=@rfmode"}
N 2220 -30 2220 -50 {lab=x_rep}
C {lab_pin.sym} 2220 -50 0 1 {name=l123 sig_type=std_logic lab=x_rep}
C {lab_pin.sym} 2180 0 0 0 {name=l124 sig_type=std_logic lab=vg_int}
N 2220 30 2220 50 {lab=VSS}
C {lab_pin.sym} 2220 50 0 1 {name=l125 sig_type=std_logic lab=VSS}
N 2220 0 2340 0 {lab=VSS}
C {lab_pin.sym} 2340 0 0 1 {name=l126 sig_type=std_logic lab=VSS}
T {cell CS unit, repeated (no m=):
the cells' 10 units against 2} 2130 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2200 300 0 0 {name=Mrep_cs2 model=sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng rfmode=@rfmode"}
N 2220 270 2220 250 {lab=x_rep}
C {lab_pin.sym} 2220 250 0 1 {name=l127 sig_type=std_logic lab=x_rep}
C {lab_pin.sym} 2180 300 0 0 {name=l128 sig_type=std_logic lab=vg_int}
N 2220 330 2220 350 {lab=VSS}
C {lab_pin.sym} 2220 350 0 1 {name=l129 sig_type=std_logic lab=VSS}
N 2220 300 2340 300 {lab=VSS}
C {lab_pin.sym} 2340 300 0 1 {name=l130 sig_type=std_logic lab=VSS}
T {second CS unit: 394 uA each
in high gain, 204 uA in low power} 2130 375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 600 0 0 {name=Moff_x
l=0.13u
w=1u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N 2220 570 2220 550 {lab=x_rep}
C {lab_pin.sym} 2220 550 0 1 {name=l131 sig_type=std_logic lab=x_rep}
C {lab_pin.sym} 2180 600 0 0 {name=l132 sig_type=std_logic lab=en_b}
N 2220 630 2220 650 {lab=VSS}
C {lab_pin.sym} 2220 650 0 1 {name=l133 sig_type=std_logic lab=VSS}
N 2220 600 2340 600 {lab=VSS}
C {lab_pin.sym} 2340 600 0 1 {name=l134 sig_type=std_logic lab=VSS}
T {EN=0: x_rep to VSS} 2130 675 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2600 -600 0 0 {name=Rls
w=0.5e-6
l=25e-6
model=rppd
body=VSS
spiceprefix=X
b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
N 2600 -630 2600 -650 {lab=nrep}
C {lab_pin.sym} 2600 -650 0 1 {name=l135 sig_type=std_logic lab=nrep}
N 2600 -570 2600 -550 {lab=vg_int}
C {lab_pin.sym} 2600 -550 0 1 {name=l136 sig_type=std_logic lab=vg_int}
T {13 kohm rppd x 10.9 uA: the replica
CG drain 0.14 V above VG, saturated
at ff 85 C} 2530 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 -300 0 0 {name=Cls
model=cap_cmim
w=26e-6
l=26e-6
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
N 2600 -330 2600 -350 {lab=nrep}
C {lab_pin.sym} 2600 -350 0 1 {name=l137 sig_type=std_logic lab=nrep}
N 2600 -270 2600 -250 {lab=vg_int}
C {lab_pin.sym} 2600 -250 0 1 {name=l138 sig_type=std_logic lab=vg_int}
T {1 pF across Rls: the diode loop
sees no Rls above 10 MHz} 2530 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 0 {name=Mclamp
l=0.5u
w=10u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N 2620 -30 2620 -50 {lab=nrep}
C {lab_pin.sym} 2620 -50 0 1 {name=l139 sig_type=std_logic lab=nrep}
C {lab_pin.sym} 2580 0 0 0 {name=l140 sig_type=std_logic lab=nrep}
N 2620 30 2620 50 {lab=vg_int}
C {lab_pin.sym} 2620 50 0 1 {name=l141 sig_type=std_logic lab=vg_int}
N 2620 0 2740 0 {lab=VSS}
C {lab_pin.sym} 2740 0 0 1 {name=l142 sig_type=std_logic lab=VSS}
T {start-up: carries C_VG's charge when
nrep is far above vg_int; 25 nA idle} 2530 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 300 0 0 {name=Mls
l=4u
w=3u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N 2620 270 2620 250 {lab=vg_int}
C {lab_pin.sym} 2620 250 0 1 {name=l143 sig_type=std_logic lab=vg_int}
C {lab_pin.sym} 2580 300 0 0 {name=l144 sig_type=std_logic lab=nref}
N 2620 330 2620 350 {lab=VSS}
C {lab_pin.sym} 2620 350 0 1 {name=l145 sig_type=std_logic lab=VSS}
N 2620 300 2740 300 {lab=VSS}
C {lab_pin.sym} 2740 300 0 1 {name=l146 sig_type=std_logic lab=VSS}
T {10.9 uA out of vg_int for Rls} 2530 375 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2600 600 0 0 {name=Rvg
w=0.5e-6
l=9.45e-6
model=rppd
body=VSS
spiceprefix=X
b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
N 2600 570 2600 550 {lab=vg_int}
C {lab_pin.sym} 2600 550 0 1 {name=l147 sig_type=std_logic lab=vg_int}
N 2600 630 2600 650 {lab=VG}
C {lab_pin.sym} 2600 650 0 1 {name=l148 sig_type=std_logic lab=VG}
T {5.0 kohm rppd into C_VG (20 pF):
tau 116 ns tt, 93 ns ff -20 C; no DC} 2530 675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 620 0 0 {name=Moff_vg
l=0.13u
w=2u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N 2820 590 2820 570 {lab=vg_int}
C {lab_pin.sym} 2820 570 0 1 {name=l149 sig_type=std_logic lab=vg_int}
C {lab_pin.sym} 2780 620 0 0 {name=l150 sig_type=std_logic lab=en_b}
N 2820 650 2820 670 {lab=VSS}
C {lab_pin.sym} 2820 670 0 1 {name=l151 sig_type=std_logic lab=VSS}
N 2820 620 2940 620 {lab=VSS}
C {lab_pin.sym} 2940 620 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {EN=0: vg_int to VSS,
VG follows through Rvg} 2730 695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -600 0 0 {name=Mcas
l=0.13u
w=2.5u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N 3020 -630 3020 -650 {lab=vcas_int}
C {lab_pin.sym} 3020 -650 0 1 {name=l153 sig_type=std_logic lab=vcas_int}
C {lab_pin.sym} 2980 -600 0 0 {name=l154 sig_type=std_logic lab=vcas_int}
N 3020 -570 3020 -550 {lab=vcas_mid}
C {lab_pin.sym} 3020 -550 0 1 {name=l155 sig_type=std_logic lab=vcas_mid}
N 3020 -600 3140 -600 {lab=VSS}
C {lab_pin.sym} 3140 -600 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {CG replica diode at the cells'
density, 40 uA in 2.5 um} 2930 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 -300 0 0 {name=Rx
w=0.5e-6
l=15.3e-6
model=rppd
body=VSS
spiceprefix=X
b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
N 3000 -330 3000 -350 {lab=vcas_mid}
C {lab_pin.sym} 3000 -350 0 1 {name=l157 sig_type=std_logic lab=vcas_mid}
N 3000 -270 3000 -250 {lab=rx_mid}
C {lab_pin.sym} 3000 -250 0 1 {name=l158 sig_type=std_logic lab=rx_mid}
T {7.9 kohm rppd: with Rx2 38 uA x 10.5 kohm
puts the cells' XA at 0.41 V} 2930 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 0 0 0 {name=Rx2
w=0.5e-6
l=4.9e-6
model=rppd
body=VSS
spiceprefix=X
b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
N 3000 -30 3000 -50 {lab=rx_mid}
C {lab_pin.sym} 3000 -50 0 1 {name=l159 sig_type=std_logic lab=rx_mid}
N 3000 30 3000 50 {lab=VSS}
C {lab_pin.sym} 3000 50 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {2.6 kohm rppd, shorted in low power} 2930 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 300 0 0 {name=Msw_rx
l=0.13u
w=2u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N 3020 270 3020 250 {lab=rx_mid}
C {lab_pin.sym} 3020 250 0 1 {name=l161 sig_type=std_logic lab=rx_mid}
C {lab_pin.sym} 2980 300 0 0 {name=l162 sig_type=std_logic lab=mode_b}
N 3020 330 3020 350 {lab=VSS}
C {lab_pin.sym} 3020 350 0 1 {name=l163 sig_type=std_logic lab=VSS}
N 3020 300 3140 300 {lab=VSS}
C {lab_pin.sym} 3140 300 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {MODE=0: shorts Rx2, VCAS 0.09 V lower,
XA 0.39 V at the lower current} 2930 375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 600 0 0 {name=Moff_vcas
l=0.13u
w=1u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N 3020 570 3020 550 {lab=vcas_int}
C {lab_pin.sym} 3020 550 0 1 {name=l165 sig_type=std_logic lab=vcas_int}
C {lab_pin.sym} 2980 600 0 0 {name=l166 sig_type=std_logic lab=en_b}
N 3020 630 3020 650 {lab=VSS}
C {lab_pin.sym} 3020 650 0 1 {name=l167 sig_type=std_logic lab=VSS}
N 3020 600 3140 600 {lab=VSS}
C {lab_pin.sym} 3140 600 0 1 {name=l168 sig_type=std_logic lab=VSS}
T {EN=0: vcas_int to VSS} 2930 675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -600 0 0 {name=Mbyp_vcas
l=0.13u
w=2u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N 3420 -630 3420 -650 {lab=vcas_int}
C {lab_pin.sym} 3420 -650 0 1 {name=l169 sig_type=std_logic lab=vcas_int}
C {lab_pin.sym} 3380 -600 0 0 {name=l170 sig_type=std_logic lab=en_b}
N 3420 -570 3420 -550 {lab=VCAS}
C {lab_pin.sym} 3420 -550 0 1 {name=l171 sig_type=std_logic lab=VCAS}
N 3420 -600 3540 -600 {lab=VDD}
C {lab_pin.sym} 3540 -600 0 1 {name=l172 sig_type=std_logic lab=VDD}
T {EN=1: bypasses Rvcas, VCAS rises
with vcas_int} 3330 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3400 -300 0 0 {name=Rvcas
w=0.5e-6
l=78e-6
model=rppd
body=VSS
spiceprefix=X
b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
N 3400 -330 3400 -350 {lab=vcas_int}
C {lab_pin.sym} 3400 -350 0 1 {name=l173 sig_type=std_logic lab=vcas_int}
N 3400 -270 3400 -250 {lab=VCAS}
C {lab_pin.sym} 3400 -250 0 1 {name=l174 sig_type=std_logic lab=VCAS}
T {40 kohm rppd: with the cells' 4.5 pF
VCAS falls after VG when EN falls} 3330 -225 0 0 0.2 0.2 {}
