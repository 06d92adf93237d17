# Block benches

Each leaf cell's own design benches: plain ngspice decks, each run from
build/blocks/NAME/ by `make blocks`, which prints every `name = number` line.

## ankra_bias

The bias block, xschem/ankra_bias.sch (symbol xschem/ankra_bias.sym),
netlisted by `make build/ankra_bias.spice` into build/ankra_bias.spice as
`.subckt ankra_bias IREF EN MODE VG VCAS VDD VSS`, with no `m=`. Both decks
include that netlist as `../../../build/ankra_bias.spice` and run from
build/blocks/NAME/ under `make blocks`, at tt, 1.2 V, 27 C.

Fixture, written out in each deck (architecture, "Benches"):

- IREF: an ideal 100 uA source pulls on a diode-connected sg13_lv_pmos
  (w=10u l=1u ng=2) from VDD; an equal PMOS mirrors it into the IREF pin,
  so a pin that sits too high starves it (design review, R1). At tt it
  delivers 98.8 uA into the pin at 0.561 V.
- EN and MODE: VDD-level sources through 1 kohm with 100 ps edges.
- Loads: three copies of the cell's DC stack (10 CS and 10 CG units of
  sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1), drains at VDD - 0.15 V
  (1.05 V at 1.2 V), CG gates fed from VCAS through 500 ohm rppd into a
  2 pF cap_rfcmim, CS gates from VG through 50 ohm; C_VG = 20 pF cap_cmim
  on VG. Separate 0 V sources measure each cell, the block's VDD and IREF.
- Currents come from a transient that starts at power-up and has
  settled, never from .op. Each figure is a mean over a window; a `meas`
  that fails leaves its figure unprinted (the `meas` lines themselves are
  sent to /dev/null so that only the figures reach the log).

### ankra_bias_op.sp

VDD ramps in 1 ns with EN and MODE high; high gain is read over
1.9-2.0 us, MODE falls at 2.0 us, low power is read over 3.5-3.6 us.
settle_hg_pct and settle_lp_pct give the change of the cell current from a
window 400 ns earlier. Prints i_cell_hg_ma, i_cell_lp_ma (per cell, mean of
the three), v_iref_v, v_iref_margin_v (VDD - V(IREF), in high gain where
V(IREF) is highest), vg_hg_v, vg_lp_v, vcas_v, vcas_lp_v, cs_vds_hg_v,
cg_vds_hg_v, cs_vds_lp_v, cs_vsat_hg_v and cs_vsat_lp_v (the CS's Vds minus
the kit model's saturation voltage vdss), i_bias_ua and i_bias_lp_ua (the
block's VDD current plus the IREF current), settle_hg_pct, settle_lp_pct.

### ankra_bias_tran.sp

VDD ramps in 1 ns with EN and MODE high; MODE falls at 1.5 us and rises at
2.7 us; EN falls at 3.9 us and rises at 5.4 us; the run ends at 6.9 us.
Prints i_cell_up_ma (1.4-1.5 us), i_cell_lp_tran_ma, i_cell_hg_back_ma;
tau_vg_ns (from the EN edge to VG at 1/e of its value before the edge);
t_vcas_after_vg_ns (VCAS at half its value minus VG at half its value:
positive when VCAS falls after VG, design review R7); i_off_ua (VDD plus
IREF current, 5.2-5.4 us), i_cell_off_ua (largest cell), vg_off_mv,
vcas_off_mv; i_cell_return_ma (6.8-6.9 us); vmax_v, the highest voltage on
every bench net, every net of the block and the cell stacks' internal
nets over the whole run.

### ankra_bias_loop.sp

The reference replica closes a loop (IREF drives Mref_cs's gate through
the EN gate; Mref_cg's drain is the IREF node). An AC current into IREF
reads the loop's impedance from 10 kHz to 100 GHz in both modes, with the
operating point from .op; peak_hg_db and peak_lp_db are the peak of |Z|
over its 10 kHz value. At tt: 3.28 dB and 3.43 dB, near 15 MHz (Ciref's
pole); before Ciref the same study gave about 12 dB near 2 GHz at ss cold.
Run at tt only; the corner runs of this study (ss cold, ff hot) were made
outside the committed benches.

### Figures (schematic, tt, 1.2 V, 27 C)

| figure | value | run |
|---|---|---|
| i_cell_hg_ma | 3.513 | ankra_bias_op |
| i_cell_lp_ma | 2.088 | ankra_bias_op |
| v_iref_v, v_iref_margin_v | 0.561, 0.639 | ankra_bias_op |
| vg_hg_v, vg_lp_v | 0.561, 0.520 | ankra_bias_op |
| vcas_v, vcas_lp_v | 0.896, 0.851 | ankra_bias_op |
| cs_vds_hg_v, cs_vsat_hg_v, cg_vds_hg_v | 0.327, 0.153, 0.723 | ankra_bias_op |
| cs_vds_lp_v, cs_vsat_lp_v | 0.324, 0.167 | ankra_bias_op |
| i_bias_ua, i_bias_lp_ua | 177.0, 168.2 | ankra_bias_op |
| settle_hg_pct, settle_lp_pct | 0.0006, -0.0016 | ankra_bias_op |
| i_cell_up_ma, i_cell_return_ma | 3.513, 3.513 | ankra_bias_tran |
| tau_vg_ns | 109.8 | ankra_bias_tran |
| t_vcas_after_vg_ns | 115.1 | ankra_bias_tran |
| i_off_ua, i_cell_off_ua | 0.0013, 0.0021 | ankra_bias_tran |
| vg_off_mv, vcas_off_mv | -0.03, 5.2 (still falling with 240 ns) | ankra_bias_tran |
| vmax_v | 1.245 (mode_b, kicked by the MODE edge) | ankra_bias_tran |

### Corners, run once outside `make blocks`

A copy of each deck with its `.lib` corners, `.temp` and `vdd` changed;
the drain line follows at VDD - 0.15 V. Schematic figures:

| corner | i_cell_hg_ma | i_cell_lp_ma | v_iref_v | v_iref_margin_v | vcas_v | cs_vds_hg_v | cs_vsat_hg_v | cg_vds_hg_v | i_bias_ua |
|---|---|---|---|---|---|---|---|---|---|
| mos_ss, res_wcs, cap_wcs, 1.08 V, -20 C | 3.347 | 1.993 | 0.637 | 0.443 | 0.912 | 0.269 | 0.113 | 0.661 | 161 |
| mos_ff, res_bcs, cap_bcs, 1.32 V, 85 C | 3.669 | 2.186 | 0.473 | 0.847 | 0.859 | 0.375 | 0.183 | 0.795 | 192 |
| mos_ss, res_wcs, cap_wcs, 1.08 V, 85 C | 3.406 | 2.033 | 0.586 | 0.494 | 0.900 | 0.305 | 0.123 | 0.625 | 166 |
| mos_ff, res_bcs, cap_bcs, 1.08 V, 85 C | 3.563 | 2.119 | 0.475 | 0.605 | 0.802 | 0.315 | 0.122 | 0.615 | 180 |
| mos_ff, res_bcs, cap_bcs, 1.32 V, -20 C | 3.568 | 2.118 | 0.530 | 0.790 | 0.874 | 0.337 | 0.172 | 0.833 | 185 |
| mos_ss, res_wcs, cap_wcs, 1.32 V, -20 C | 3.466 | 2.057 | 0.635 | 0.685 | 0.979 | 0.336 | 0.180 | 0.834 | 174 |
| mos_sf, typical passives, 1.2 V, 27 C | 3.488 | 2.073 | 0.588 | 0.612 | 0.920 | 0.324 | 0.153 | 0.726 | 176 |
| mos_fs, typical passives, 1.2 V, 27 C | 3.532 | 2.099 | 0.533 | 0.667 | 0.870 | 0.328 | 0.153 | 0.722 | 177 |
| mos_tt, 1.08 V, 27 C | 3.448 | 2.052 | 0.562 | 0.518 | 0.863 | 0.293 | 0.118 | 0.637 | 170 |
| mos_tt, 1.32 V, 27 C | 3.557 | 2.116 | 0.560 | 0.760 | 0.926 | 0.357 | 0.184 | 0.813 | 182 |

ankra_bias_tran at the two end corners: ss, 1.08 V, -20 C: tau_vg_ns 132.3,
t_vcas_after_vg_ns 136.4, i_off_ua 0.0001, i_cell_off_ua 0.0037, vmax_v
1.164; ff, 1.32 V, 85 C: tau_vg_ns 91.0, t_vcas_after_vg_ns 95.5, i_off_ua
0.079, i_cell_off_ua 0.143, vmax_v 1.347.

Part of the spread of the cell current at 1.08 V is the bench reference's:
its PMOS mirror gives 96.4 uA into the pin at ss, 1.08 V, -20 C.

Settling, read from the ankra_bias_tran run at tt (cell current against its
settled value): after the VDD ramp -10 % at 450 ns, -2.5 % at 600 ns,
-0.4 % at 800 ns, -0.07 % at 1.0 us; 450 ns after a MODE edge about 1 %,
700 ns after it 0.1 %. VG follows Rvg * C_VG, about 100 ns, which design
review R7 asks to be at least 70 ns, so a bench that reads idle current
needs about 1 us after power-up and 0.7 us after a MODE edge.

Not covered by these decks: mismatch (no fixed-seed run of the block); the
stability of the diode loop is not a bench figure (an AC study of Z(IREF),
run outside the benches at tt, ss at 1.08 V and -20 C, ff at 1.32 V and
85 C, in both modes, showed a roll-off with no resonant peak once Ciref was
in place; in an earlier draft without Ciref, Z(IREF) peaked about 12 dB
over its low-frequency value near 2 GHz at ss, cold).

## ankra_cell

The cascode cell, xschem/ankra_cell.sch (symbol xschem/ankra_cell.sym),
netlisted by `make build/ankra_cell.spice` into build/ankra_cell.spice as
`.subckt ankra_cell G D XA XB VCAS VSS`, with no `m=`. L_C is not in the
cell: each deck puts the project's inductor model between XA and XB
(`.include ../../../spice/ankra_ind.spice`). Both decks include the netlist
as `../../../build/ankra_cell.spice` and run from build/blocks/NAME/ under
`make blocks`. Bias sources in these decks are ideal bench sources: VG is
set by a DC sweep to the cell current, VCAS to VGS(CG) + Vdsat(CS) + 0.1 V
(Vdsat from the kit model's vdss) by four fixed passes. A deck that misses
its current or finds no L_C prints a line starting `ankra_cell_` and exits
with status 1.

### ankra_cell_ac.sp (tt, 27 C, drain at 1.05 V)

G driven from 25 ohm, D loaded by 25 ohm (each 50 ohm line presents Z/2 to
a cell), drain fed through a 1 mH bench choke; both modes (hg 3.5 mA, lp
2.1 mA). Prints, per mode (suffix _hg or _lp): id, vgs (CS), vgs_cg,
vdsat_cs, vdsat_cg, v_xa, v_xb, vcas, v_d, gm_cs, gds_cs, gm_cg, gmb_cg;
c_i_cg (into XB) and c_o_cs (at XA), Im(Y)/omega at 5 GHz; g_in_cg
(Re Y at XB); lc_maxflat (L_C = sqrt(2)(C_i,cg + C_o,cs)/g_m,cg^2, Heydari,
IEEE JSSC 2007, section III-A, eq. (3)) and lc_maxflat_gin (the same with
Re Y at XB for g_m,cg). Then it sweeps L_C from 0 to 1.5 nH in 31 points
(`lc_nh` rows: L_C, then per mode the low-frequency |v(D)/v(G)| in dB, the
peaking, the largest deviation up to 10 GHz and the -1 dB bandwidth) and
prints lc_tuned_hg_nh, lc_tuned_lp_nh (per mode: peaking <= 0.2 dB, widest
-1 dB bandwidth), bw_1db_tuned_*_ghz, and lc_tuned_nh, the one product
value (peaking <= 0.2 dB in both modes, widest smaller bandwidth). At that
value, per mode: h0, peak, dev7 and dev10 (largest deviation up to 7 and
10 GHz), dev10_src (the same from the 25 ohm source's EMF, with the
input pole that the gate line absorbs), c_in_g and c_out_d (the lines'
loads, 5 GHz; also _1g at 1 GHz), g_in_g, g_out_d, and
cg_gate_follow_3g1/_20g_pct (|v(vcas_loc)/v(XB)|: how far the CG gates
move with their source). Last, the cell's passives alone at their drawn
sizes: r_rcas_ohm, c_ccas_pf, z_ccas_3g1_ohm, z_ccas_20g_ohm,
srf_ccas_ghz. About 2 minutes on one thread.

### ankra_cell_op.sp (ss, -20 C, drain line at 0.93 V: not tt)

The headroom check of the architecture's budget ("headroom, ss_cold
1.08 V"): 3.5 mA, D held at 0.93 V, L_C = 0.45 nH. Prints id, vgs, vth and
vdsat of CS and CG, vgs_cg, vcas, v_xa, v_xb, vds_cs, vds_cg, and three
margins, each >= 0 when met: margin_cs (Vds - Vdsat - 0.1 V), margin_cg
(Vds - Vdsat - 0.3 V), margin_vcas (0.9 V - VCAS). Suffix _ss_cold.

### Figures (schematic)

| figure | high gain | low power | run |
|---|---|---|---|
| id (mA) | 3.500 | 2.100 | ankra_cell_ac |
| vgs (CS), vgs_cg (V) | 0.564, 0.562 | 0.526, 0.517 | ankra_cell_ac |
| gm_cs, gm_cg (mS) | 41.6, 39.6 | 29.3, 27.8 | ankra_cell_ac |
| v_xa, v_xb, vcas (V) | 0.276, 0.278, 0.839 | 0.260, 0.260, 0.778 | ankra_cell_ac |
| c_i_cg, c_o_cs (fF) | 150, 317 | 161, 274 | ankra_cell_ac |
| lc_maxflat (nH) | 0.42 | 0.79 | ankra_cell_ac |
| lc_tuned per mode (nH) | 0.40 | 0.60 | ankra_cell_ac |
| lc_tuned_nh, the product value | 0.45 | 0.45 | ankra_cell_ac |
| at 0.45 nH: peak, dev7 (dB) | 0.19, 0.07 | 0.00, 0.46 | ankra_cell_ac |
| c_in_g, c_out_d at 5 GHz (fF) | 448, 187 | 417, 179 | ankra_cell_ac |
| cg_gate_follow 3.1 / 20 GHz (%) | 15 / 8 | 13 / 7 | ankra_cell_ac |
| r_rcas_ohm, c_ccas_pf, srf_ccas_ghz | 494, 1.49, 28.9 | | ankra_cell_ac |
| ss, -20 C, 0.93 V: vcas, vds_cs, vds_cg (V) | 0.905, 0.259, 0.669 | | ankra_cell_op |
| margin_cs, margin_cg, margin_vcas (V) | 0.000, +0.221, -0.005 | | ankra_cell_op |

margin_vcas is 5 mV short of the 0.9 V wanted: VCAS at ss, -20 C is 0.905 V
with the ten-instance CG. A run outside the decks with 12 CG instances
gave 0.891 V (14: 0.880 V) at the cost of about 35 fF (70 fF) more at XB
and at D.
