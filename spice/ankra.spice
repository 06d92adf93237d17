* ankra: distributed LNA, top level

.subckt ankra RFIN RFOUT IREF EN MODE VDD VSS

* GATE LINE
* C_IN 10 pF: 5 ohm at 3.1 GHz
XCIN RFIN g0 cap_cmim w=81.6u l=81.6u
* g0 180 fF: C_IN plate 50 fF, wire 20 fF, pad 110 fF
XCWG0 g0 VSS cparasitic c=70f
XCPG0 g0 VSS cap_cmim w=8.51u l=8.51u
XLG0 g0 g1 ankra_ind L=1.2n
XLG1 g1 g2 ankra_ind L=1.5n
XLG2 g2 g3 ankra_ind L=1.5n
XLG3 g3 g4 ankra_ind L=1.2n
* g1..g3 600 fF: extracted cell at G 415 fF, junction 20 fF, pad 165 fF
XCWG1 g1 VSS cparasitic c=20f
XCWG2 g2 VSS cparasitic c=20f
XCWG3 g3 VSS cparasitic c=20f
XCPG1 g1 VSS cap_cmim w=10.42u l=10.42u
XCPG2 g2 VSS cap_cmim w=10.42u l=10.42u
XCPG3 g3 VSS cap_cmim w=10.42u l=10.42u
* g4 180 fF: R_G and wire 30 fF, pad 150 fF
XCWG4 g4 VSS cparasitic c=30f
XCPG4 g4 VSS cap_cmim w=9.95u l=9.95u
* R_G 43 ohm, rppd: flat over temperature, where rsil moves +0.33 %/K; also feeds the gate bias
XRG g4 vg VSS rppd w=10u l=1.39u b=0
* C_VG 20 pF: AC ground of R_G, and the EN-off time constant with the bias block
XCVG vg VSS cap_cmim w=115.4u l=115.4u

* CELLS
* Strap resistance as drawn, which the capacitance-only extraction leaves
* out: gate feed 0.15 ohm, drain strap and source return 0.13 ohm plus
* 0.068 ohm of unit contacts, XA and XB straps with contacts in series with L_C.
XRG1 g1 gate1 Rparasitic R=0.15
XRG2 g2 gate2 Rparasitic R=0.15
XRG3 g3 gate3 Rparasitic R=0.15
XCELL1 gate1 drain1 xa1 xb1 vcas1 src1 ankra_cell
XCELL2 gate2 drain2 xa2 xb2 vcas2 src2 ankra_cell
XCELL3 gate3 drain3 xa3 xb3 vcas3 src3 ankra_cell
XRD1 drain1 d1 Rparasitic R=0.2
XRD2 drain2 d2 Rparasitic R=0.2
XRD3 drain3 d3 Rparasitic R=0.2
XRS1 src1 VSS Rparasitic R=0.2
XRS2 src2 VSS Rparasitic R=0.2
XRS3 src3 VSS Rparasitic R=0.2
XRC1 xa1 xl1 Rparasitic R=0.44
XRC2 xa2 xl2 Rparasitic R=0.44
XRC3 xa3 xl3 Rparasitic R=0.44
* L_C 0.42 nH, tuned in both modes on the extracted cells
XLC1 xl1 xb1 ankra_ind L=0.42n
XLC2 xl2 xb2 ankra_ind L=0.42n
XLC3 xl3 xb3 ankra_ind L=0.42n

* DRAIN LINE
* L_CH 13 nH: 253 ohm at 3.1 GHz, 0.17 V drop at 12.8 mA, winding 40 fF
XLCH VDD d0 ankra_ind L=13n CP=40f
* d0 180 fF: choke winding 40 fF, R_D and wire 30 fF, pad 110 fF
XCWD0 d0 VSS cparasitic c=30f
XCPD0 d0 VSS cap_cmim w=8.51u l=8.51u
* back termination: R_D as R_G, AC-coupled by C_D 10 pF
XRD d0 dterm VSS rppd w=10u l=1.39u b=0
XCD dterm VSS cap_cmim w=81.6u l=81.6u
XLD0 d0 d1 ankra_ind L=1.2n
XLD1 d1 d2 ankra_ind L=1.5n
XLD2 d2 d3 ankra_ind L=1.5n
XLD3 d3 d4 ankra_ind L=1.2n
* d1..d3 600 fF: extracted cell at D 210 fF, junction 20 fF, pad 370 fF
XCWD1 d1 VSS cparasitic c=20f
XCWD2 d2 VSS cparasitic c=20f
XCWD3 d3 VSS cparasitic c=20f
XCPD1 d1 VSS cap_cmim w=15.6u l=15.6u
XCPD2 d2 VSS cap_cmim w=15.6u l=15.6u
XCPD3 d3 VSS cap_cmim w=15.6u l=15.6u
* d4 180 fF: C_L 100 fF behind C_OUT, C_OUT bottom plate 50 fF, wire 20 fF, pad 10 fF
XCWD4 d4 VSS cparasitic c=70f
XCPD4 d4 VSS cap_cmim w=2.57u l=2.57u
* C_OUT 10 pF: 5 ohm at 3.1 GHz
XCOUT d4 RFOUT cap_cmim w=81.6u l=81.6u

* BIAS
XBIAS IREF EN MODE vg_bias vcas_bias VDD VSS ankra_bias
* VG wire to C_VG: 0.5 nH, 40 fF
XLWVG vg_bias vg ankra_ind L=0.5n
XCWVG vg_bias VSS cparasitic c=40f
* VCAS bus: 0.2 nH from the block, 0.2 nH and 20 fF to each cell
XLWVC vcas_bias vcas_bus ankra_ind L=0.2n
XCWVC vcas_bus VSS cparasitic c=40f
XLWV1 vcas_bus vcas1 ankra_ind L=0.2n
XLWV2 vcas_bus vcas2 ankra_ind L=0.2n
XLWV3 vcas_bus vcas3 ankra_ind L=0.2n
XCWV1 vcas1 VSS cparasitic c=20f
XCWV2 vcas2 VSS cparasitic c=20f
XCWV3 vcas3 VSS cparasitic c=20f
.ends ankra
