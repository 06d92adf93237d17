* ankra: the whole ANKRA distributed low-noise amplifier, 3.1 to 7 GHz,
* IHP SG13G2, hand-written top level.
*
*   VDD --L_CH-- d0 --0.8L_D-- d1 --L_D-- d2 --L_D-- d3 --0.8L_D-- d4 --C_OUT-- RFOUT
*                |             |          |          |
*        R_D--C_D (back term.) xcell1     xcell2     xcell3   (CS--L_C--CG, CG gate at VCAS)
*                              |          |          |
*   RFIN --C_IN-- g0 --0.8L_G-- g1 --L_G-- g2 --L_G-- g3 --0.8L_G-- g4 --R_G-- vg (C_VG)
*   IREF, EN, MODE --> xbias --> vg, vcas
*
* Performance at tt, 1.2 V, 27 C (schematic, runs named in the README's
* results table): see README.md, "Results".
*
* Lines. Both lines are 50 ohm artificial lines of three sections,
*   C_sec = 600 fF per section (cell + wire + padding cap_cmim)
*   L_sec = Z^2 * C_sec = 2500 * 600f = 1.5 nH, cutoff 1/(pi*Z*C) = 10.6 GHz
* (architecture, "Budgets": 500 to 640 fF; 10 GHz or more). Both lines have
* the same L and C, so the gate and drain waves travel at the same speed.
*
* Ends (design review R4). A constant-k line that ends in half series arms
* sees its image impedance fall to 36 ohm at 7 GHz. Each end here is the
* m-derived half-section with m = 0.6, shunt arm reduced to its capacitor:
*   end series L  = (1+m)/2 * L_sec = 0.8 * 1.5n = 1.2 nH
*   end shunt C   = m/2 * C_sec     = 0.3 * 600f = 180 fF
* An ideal-element run of this ladder (no cells) gave S11 below -18 dB to
* 7 GHz against -11 dB for the constant-k ends. The end shunt C counts every
* capacitance at that node: C_IN's plate, C_L behind C_OUT, the choke's
* winding, wires; a cap_cmim pads the rest.
*
* Every inductor is the project's lumped model ankra_ind (Q = 10 at 10 GHz),
* outside the drawn core. Wire loads are estimates (the kit's cparasitic,
* which follows the capacitance corner) until the cells are drawn; series
* wire inductance on the VG and VCAS distribution (design review R9) is
* estimated with ankra_ind too.
*
* Ports: RFIN RFOUT IREF EN MODE VDD VSS (architecture, "Ports and states").

.subckt ankra RFIN RFOUT IREF EN MODE VDD VSS

* ---- input DC block and gate line --------------------------------------
* C_IN 5 pF: 10 ohm at 3.1 GHz (architecture, "Budgets"); 57.7 um square.
XCIN RFIN g0 cap_cmim w=57.7u l=57.7u
* g0 end shunt 180 fF = C_IN bottom plate about 25 fF + wire 20 fF + pad 135 fF
XCWG0 g0 VSS cparasitic c=45f
XCPG0 g0 VSS cap_cmim w=9.43u l=9.43u
XLG0 g0 g1 ankra_ind L=1.2n
XLG1 g1 g2 ankra_ind L=1.5n
XLG2 g2 g3 ankra_ind L=1.5n
XLG3 g3 g4 ankra_ind L=1.2n
* g1..g3: 600 fF = cell input C at G (CS Cgs and Miller Cgd: 448 fF high
* gain, 417 fF low power, at 5 GHz, from the cell's bench ankra_cell_ac)
* + wire 20 fF + pad 132 fF
XCWG1 g1 VSS cparasitic c=20f
XCWG2 g2 VSS cparasitic c=20f
XCWG3 g3 VSS cparasitic c=20f
XCPG1 g1 VSS cap_cmim w=9.33u l=9.33u
XCPG2 g2 VSS cap_cmim w=9.33u l=9.33u
XCPG3 g3 VSS cap_cmim w=9.33u l=9.33u
* g4 end shunt 180 fF = R_G body and wire 30 fF + pad 150 fF
XCWG4 g4 VSS cparasitic c=30f
XCPG4 g4 VSS cap_cmim w=9.95u l=9.95u
* R_G: gate line termination, 50 ohm rsil (7 ohm/sq, 2 um wide for current
* and matching; 13.2 um long gives 50 ohm with its contacts at tt). It also
* carries the gate bias: DC from vg through R_G and the line to the CS gates.
XRG g4 vg VSS rsil w=2u l=13.2u b=0
* C_VG 20 pF: AC ground of the gate termination (0.5 ohm at 3.1 GHz), and
* with the bias block's series R the EN-off time constant (design review R7).
XCVG vg VSS cap_cmim w=115.4u l=115.4u

* ---- cells ----------------------------------------------------------------
* L_C between each CS drain (xa) and CG source (xb): the bandwidth
* enhancement (specification, "The IP"). Maximally flat condition,
* L_C = sqrt(2) (C_i,cg + C_o,cs) / g_m,cg^2, with the cell's figures at
* 5 GHz (ankra_cell_ac, tt): high gain (150 + 317 fF) / (39.6 mS)^2 =
* 0.42 nH, low power (161 + 274 fF) / (27.8 mS)^2 = 0.79 nH; the cell alone
* is flattest with 0.45 nH for both modes. Tuned here in the whole amplifier
* in both modes (sp_hg, sp_lp at tt, 0.3 to 0.75 nH): 0.6 nH gives the
* highest least S21 of both modes with ripple under 1 dB (8.82 and
* 5.15 dB; 0.45 nH gave 8.67 and 4.65 dB), the lines' own loss slope being
* what the extra peaking of the cell makes up for.
XCELL1 g1 d1 xa1 xb1 vcas1 VSS ankra_cell
XCELL2 g2 d2 xa2 xb2 vcas2 VSS ankra_cell
XCELL3 g3 d3 xa3 xb3 vcas3 VSS ankra_cell
XLC1 xa1 xb1 ankra_ind L=0.6n
XLC2 xa2 xb2 ankra_ind L=0.6n
XLC3 xa3 xb3 ankra_ind L=0.6n

* ---- drain line -----------------------------------------------------------
* L_CH 13 nH: 253 ohm at 3.1 GHz, so the back termination sees the choke
* as a light load (design review R5); its 13 ohm of metal drops about
* 140 mV at 10.5 mA. CP = 40 fF is an estimate of its winding capacitance
* (about 1200 squares of TopMetal2, tens of fF; self-resonance near 7 GHz,
* above which it looks like that capacitance at d0), counted in d0's end
* shunt C.
XLCH VDD d0 ankra_ind L=13n CP=40f
* d0 end shunt 180 fF = choke winding 40 fF + R_D body and wire 30 fF + pad 110 fF
XCWD0 d0 VSS cparasitic c=30f
XCPD0 d0 VSS cap_cmim w=8.51u l=8.51u
* R_D, C_D: AC-coupled back termination, 50 ohm rsil into 10 pF (5 ohm at
* 3.1 GHz; 81.6 um square), so no DC flows in it.
XRD d0 dterm VSS rsil w=2u l=13.2u b=0
XCD dterm VSS cap_cmim w=81.6u l=81.6u
XLD0 d0 d1 ankra_ind L=1.2n
XLD1 d1 d2 ankra_ind L=1.5n
XLD2 d2 d3 ankra_ind L=1.5n
XLD3 d3 d4 ankra_ind L=1.2n
* d1..d3: 600 fF = cell output C at D (CG Cdb and Cgd: 187 fF high gain,
* 179 fF low power, at 5 GHz, from ankra_cell_ac) + wire 20 fF + pad 393 fF
XCWD1 d1 VSS cparasitic c=20f
XCWD2 d2 VSS cparasitic c=20f
XCWD3 d3 VSS cparasitic c=20f
XCPD1 d1 VSS cap_cmim w=16.13u l=16.13u
XCPD2 d2 VSS cap_cmim w=16.13u l=16.13u
XCPD3 d3 VSS cap_cmim w=16.13u l=16.13u
* d4 end shunt 180 fF = C_L 100 fF (the next stage, behind C_OUT) + C_OUT
* bottom plate and wire 45 fF + pad 35 fF
XCWD4 d4 VSS cparasitic c=45f
XCPD4 d4 VSS cap_cmim w=4.78u l=4.78u
* C_OUT 5 pF: 10 ohm at 3.1 GHz.
XCOUT d4 RFOUT cap_cmim w=57.7u l=57.7u

* ---- bias and its distribution ----------------------------------------------
XBIAS IREF EN MODE vg_bias vcas_bias VDD VSS ankra_bias
* VG wire from the bias block to C_VG at the gate termination: 0.5 nH, 40 fF.
XLWVG vg_bias vg ankra_ind L=0.5n
XCWVG vg_bias VSS cparasitic c=40f
* VCAS bus: 0.2 nH from the bias block, then 0.2 nH and 20 fF to each cell
* (design review R9: a shared VCAS net of about 0.2 nH).
XLWVC vcas_bias vcas_bus ankra_ind L=0.2n
XCWVC vcas_bus VSS cparasitic c=40f
XLWV1 vcas_bus vcas1 ankra_ind L=0.2n
XLWV2 vcas_bus vcas2 ankra_ind L=0.2n
XLWV3 vcas_bus vcas3 ankra_ind L=0.2n
XCWV1 vcas1 VSS cparasitic c=20f
XCWV2 vcas2 VSS cparasitic c=20f
XCWV3 vcas3 VSS cparasitic c=20f
.ends ankra
