v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ankra_cell: cascode cell, one of three on the lines; L_C (XA to XB) is outside the cell.
tt, 27 C, D at 1.05 V (high gain / low power):
  cell current 4.00 / 2.10 mA
  V(G) 0.575 / 0.526 V;  V(XA) 0.281 / 0.260 V;  V(XB) 0.283 / 0.260 V
  VCAS = V(vcas_loc) 0.858 / 0.778 V, no DC current
EN=0: G and VCAS at VSS from the bias block.} -700 180 0 0 0.3 0.3 {}
T {CG: 10 units w=25u l=0.13u ng=5 rfmode=1: 43.5 mS at 4.0 mA.
Ten instances keep the rfmode gate resistance near 4.6 ohm a cell.} 0 -400 0 0 0.25 0.25 {}
T {CS: 10 units as the CG: 45.5 mS at 4.0 mA, 42.7 mS at ss_hot (40 mS needed).
The bias block's replica is this unit, drawn the same way.} 0 100 0 0 0.25 0.25 {}
T {RCAS 494 ohm: decouples this cell's CG gates from the shared
VCAS net; w=1u, twice the minimum, for width tolerance.
CCAS 1.49 pF: 34 ohm at 3.1 GHz, self-resonance 28.9 GHz,
above the 20 GHz stability range.} -700 -40 0 0 0.25 0.25 {}
C {iopin.sym} -600 -400 0 1 {name=p1 lab=G}
C {iopin.sym} -600 -360 0 1 {name=p2 lab=D}
C {iopin.sym} -600 -320 0 1 {name=p3 lab=XA}
C {iopin.sym} -600 -280 0 1 {name=p4 lab=XB}
C {iopin.sym} -600 -240 0 1 {name=p5 lab=VCAS}
C {iopin.sym} -600 -200 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/rppd.sym} -400 -300 0 0 {name=RCAS w=1e-6 l=1.65e-6 model=rppd body=VSS spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} -400 -330 0 0 {name=l_rcas_p sig_type=std_logic lab=VCAS}
C {lab_pin.sym} -400 -270 0 0 {name=l_rcas_m sig_type=std_logic lab=vcas_loc}
C {sg13g2_pr/cap_rfcmim.sym} -250 -120 0 0 {name=CCAS model=cap_rfcmim w=31.5e-6 l=31.5e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} -250 -150 0 0 {name=l_ccas_c0 sig_type=std_logic lab=vcas_loc}
C {lab_pin.sym} -250 -90 0 0 {name=l_ccas_c1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 -120 0 0 {name=l_ccas_bn sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 -200 0 0 {name=MCG1 model=sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng rfmode=@rfmode"}
C {lab_pin.sym} -20 -200 0 0 {name=l_cg1_g sig_type=std_logic lab=vcas_loc}
C {lab_pin.sym} 20 -200 0 1 {name=l_cg1_b sig_type=std_logic lab=VSS}
N 20 -230 20 -280 {lab=D}
N 20 -170 20 -120 {lab=XB}
N 20 -280 270 -280 {lab=D}
N 20 -120 270 -120 {lab=XB}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 250 -200 0 0 {name=MCG2 model=sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng rfmode=@rfmode"}
C {lab_pin.sym} 230 -200 0 0 {name=l_cg2_g sig_type=std_logic lab=vcas_loc}
C {lab_pin.sym} 270 -200 0 1 {name=l_cg2_b sig_type=std_logic lab=VSS}
N 270 -230 270 -280 {lab=D}
N 270 -170 270 -120 {lab=XB}
N 270 -280 520 -280 {lab=D}
N 270 -120 520 -120 {lab=XB}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 500 -200 0 0 {name=MCG3 model=sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng rfmode=@rfmode"}
C {lab_pin.sym} 480 -200 0 0 {name=l_cg3_g sig_type=std_logic lab=vcas_loc}
C {lab_pin.sym} 520 -200 0 1 {name=l_cg3_b sig_type=std_logic lab=VSS}
N 520 -230 520 -280 {lab=D}
N 520 -170 520 -120 {lab=XB}
N 520 -280 770 -280 {lab=D}
N 520 -120 770 -120 {lab=XB}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 750 -200 0 0 {name=MCG4 model=sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng rfmode=@rfmode"}
C {lab_pin.sym} 730 -200 0 0 {name=l_cg4_g sig_type=std_logic lab=vcas_loc}
C {lab_pin.sym} 770 -200 0 1 {name=l_cg4_b sig_type=std_logic lab=VSS}
N 770 -230 770 -280 {lab=D}
N 770 -170 770 -120 {lab=XB}
N 770 -280 1020 -280 {lab=D}
N 770 -120 1020 -120 {lab=XB}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1000 -200 0 0 {name=MCG5 model=sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng rfmode=@rfmode"}
C {lab_pin.sym} 980 -200 0 0 {name=l_cg5_g sig_type=std_logic lab=vcas_loc}
C {lab_pin.sym} 1020 -200 0 1 {name=l_cg5_b sig_type=std_logic lab=VSS}
N 1020 -230 1020 -280 {lab=D}
N 1020 -170 1020 -120 {lab=XB}
N 1020 -280 1270 -280 {lab=D}
N 1020 -120 1270 -120 {lab=XB}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1250 -200 0 0 {name=MCG6 model=sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng rfmode=@rfmode"}
C {lab_pin.sym} 1230 -200 0 0 {name=l_cg6_g sig_type=std_logic lab=vcas_loc}
C {lab_pin.sym} 1270 -200 0 1 {name=l_cg6_b sig_type=std_logic lab=VSS}
N 1270 -230 1270 -280 {lab=D}
N 1270 -170 1270 -120 {lab=XB}
N 1270 -280 1520 -280 {lab=D}
N 1270 -120 1520 -120 {lab=XB}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1500 -200 0 0 {name=MCG7 model=sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng rfmode=@rfmode"}
C {lab_pin.sym} 1480 -200 0 0 {name=l_cg7_g sig_type=std_logic lab=vcas_loc}
C {lab_pin.sym} 1520 -200 0 1 {name=l_cg7_b sig_type=std_logic lab=VSS}
N 1520 -230 1520 -280 {lab=D}
N 1520 -170 1520 -120 {lab=XB}
N 1520 -280 1770 -280 {lab=D}
N 1520 -120 1770 -120 {lab=XB}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1750 -200 0 0 {name=MCG8 model=sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng rfmode=@rfmode"}
C {lab_pin.sym} 1730 -200 0 0 {name=l_cg8_g sig_type=std_logic lab=vcas_loc}
C {lab_pin.sym} 1770 -200 0 1 {name=l_cg8_b sig_type=std_logic lab=VSS}
N 1770 -230 1770 -280 {lab=D}
N 1770 -170 1770 -120 {lab=XB}
N 1770 -280 2020 -280 {lab=D}
N 1770 -120 2020 -120 {lab=XB}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2000 -200 0 0 {name=MCG9 model=sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng rfmode=@rfmode"}
C {lab_pin.sym} 1980 -200 0 0 {name=l_cg9_g sig_type=std_logic lab=vcas_loc}
C {lab_pin.sym} 2020 -200 0 1 {name=l_cg9_b sig_type=std_logic lab=VSS}
N 2020 -230 2020 -280 {lab=D}
N 2020 -170 2020 -120 {lab=XB}
N 2020 -280 2270 -280 {lab=D}
N 2020 -120 2270 -120 {lab=XB}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2250 -200 0 0 {name=MCG10 model=sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng rfmode=@rfmode"}
C {lab_pin.sym} 2230 -200 0 0 {name=l_cg10_g sig_type=std_logic lab=vcas_loc}
C {lab_pin.sym} 2270 -200 0 1 {name=l_cg10_b sig_type=std_logic lab=VSS}
N 2270 -230 2270 -280 {lab=D}
N 2270 -170 2270 -120 {lab=XB}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 0 0 0 {name=MCS1 model=sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng rfmode=@rfmode"}
C {lab_pin.sym} -20 0 0 0 {name=l_cs1_g sig_type=std_logic lab=G}
N 20 -30 20 -70 {lab=XA}
N 20 30 20 60 {lab=VSS}
N 20 0 20 30 {lab=VSS}
N 20 -70 270 -70 {lab=XA}
N 20 60 270 60 {lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 250 0 0 0 {name=MCS2 model=sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng rfmode=@rfmode"}
C {lab_pin.sym} 230 0 0 0 {name=l_cs2_g sig_type=std_logic lab=G}
N 270 -30 270 -70 {lab=XA}
N 270 30 270 60 {lab=VSS}
N 270 0 270 30 {lab=VSS}
N 270 -70 520 -70 {lab=XA}
N 270 60 520 60 {lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 500 0 0 0 {name=MCS3 model=sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng rfmode=@rfmode"}
C {lab_pin.sym} 480 0 0 0 {name=l_cs3_g sig_type=std_logic lab=G}
N 520 -30 520 -70 {lab=XA}
N 520 30 520 60 {lab=VSS}
N 520 0 520 30 {lab=VSS}
N 520 -70 770 -70 {lab=XA}
N 520 60 770 60 {lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 750 0 0 0 {name=MCS4 model=sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng rfmode=@rfmode"}
C {lab_pin.sym} 730 0 0 0 {name=l_cs4_g sig_type=std_logic lab=G}
N 770 -30 770 -70 {lab=XA}
N 770 30 770 60 {lab=VSS}
N 770 0 770 30 {lab=VSS}
N 770 -70 1020 -70 {lab=XA}
N 770 60 1020 60 {lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1000 0 0 0 {name=MCS5 model=sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng rfmode=@rfmode"}
C {lab_pin.sym} 980 0 0 0 {name=l_cs5_g sig_type=std_logic lab=G}
N 1020 -30 1020 -70 {lab=XA}
N 1020 30 1020 60 {lab=VSS}
N 1020 0 1020 30 {lab=VSS}
N 1020 -70 1270 -70 {lab=XA}
N 1020 60 1270 60 {lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1250 0 0 0 {name=MCS6 model=sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng rfmode=@rfmode"}
C {lab_pin.sym} 1230 0 0 0 {name=l_cs6_g sig_type=std_logic lab=G}
N 1270 -30 1270 -70 {lab=XA}
N 1270 30 1270 60 {lab=VSS}
N 1270 0 1270 30 {lab=VSS}
N 1270 -70 1520 -70 {lab=XA}
N 1270 60 1520 60 {lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1500 0 0 0 {name=MCS7 model=sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng rfmode=@rfmode"}
C {lab_pin.sym} 1480 0 0 0 {name=l_cs7_g sig_type=std_logic lab=G}
N 1520 -30 1520 -70 {lab=XA}
N 1520 30 1520 60 {lab=VSS}
N 1520 0 1520 30 {lab=VSS}
N 1520 -70 1770 -70 {lab=XA}
N 1520 60 1770 60 {lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1750 0 0 0 {name=MCS8 model=sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng rfmode=@rfmode"}
C {lab_pin.sym} 1730 0 0 0 {name=l_cs8_g sig_type=std_logic lab=G}
N 1770 -30 1770 -70 {lab=XA}
N 1770 30 1770 60 {lab=VSS}
N 1770 0 1770 30 {lab=VSS}
N 1770 -70 2020 -70 {lab=XA}
N 1770 60 2020 60 {lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2000 0 0 0 {name=MCS9 model=sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng rfmode=@rfmode"}
C {lab_pin.sym} 1980 0 0 0 {name=l_cs9_g sig_type=std_logic lab=G}
N 2020 -30 2020 -70 {lab=XA}
N 2020 30 2020 60 {lab=VSS}
N 2020 0 2020 30 {lab=VSS}
N 2020 -70 2270 -70 {lab=XA}
N 2020 60 2270 60 {lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2250 0 0 0 {name=MCS10 model=sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng rfmode=@rfmode"}
C {lab_pin.sym} 2230 0 0 0 {name=l_cs10_g sig_type=std_logic lab=G}
N 2270 -30 2270 -70 {lab=XA}
N 2270 30 2270 60 {lab=VSS}
N 2270 0 2270 30 {lab=VSS}
C {lab_pin.sym} 2270 -280 0 1 {name=l_d sig_type=std_logic lab=D}
C {lab_pin.sym} 2270 -120 0 1 {name=l_xb sig_type=std_logic lab=XB}
C {lab_pin.sym} 2270 -70 0 1 {name=l_xa sig_type=std_logic lab=XA}
C {lab_pin.sym} 2270 60 0 1 {name=l_vss sig_type=std_logic lab=VSS}
