# Block benches

Each leaf cell's own design benches: plain ngspice decks, each run from
build/blocks/NAME/ by `make blocks`, which prints every `name = number` line.

## ankra_bias

The bias block, xschem/ankra_bias.sch, is netlisted into build/ankra_bias.spice as
`.subckt ankra_bias IREF EN MODE VG VCAS VDD VSS`, with no `m=`. The three decks
include build/ankra_cell.spice, build/ankra_bias.spice and spice/ankra_ind.spice.
They run from build/blocks/NAME/ under `make blocks`, at tt, 1.2 V, 27 C. The corner
lines (`.lib` mos/res/cap, `.temp`, `.param vdd`) are the first lines of each deck
and are the only lines a corner run changes.

Fixture, the same in all three decks:

- IREF: 100 uA into a sg13_lv_pmos diode w=40u l=4u ng=4 from VDD, mirrored by an
  equal device into the pin.
- EN and MODE: VDD-level sources through 1 kohm, 100 ps edges.
- Loads: three ankra_cell instances, each with L_C (ankra_ind, 0.6 nH) from XA to XB
  and its gate on VG through 50 ohm. Their drains share the choke's 13 ohm from VDD,
  so the drain line drops with the cells' current. C_VG = 20 pF cap_cmim on VG.
- Currents come from a transient from power-up, never from .op; each figure is a
  mean over a window, and the meas lines are kept out of the log.

### ankra_bias_op.sp

VDD ramps in 1 ns with EN and MODE high; high gain is read over 1.9-2.0 us, MODE
falls at 2.0 us, low power is read over 3.5-3.6 us; settle_*_pct compares with a
window 400 ns earlier. Prints i_cell_hg_ma, i_cell_lp_ma, v_iref_v,
v_iref_margin_v (the lesser of both modes), vg_hg_v, vg_lp_v, vcas_v, vcas_lp_v,
cs_vds_*_v, cg_vds_*_v, cs_vsat_*_v and cg_vsat_*_v (Vds minus the kit model's
vdss, cell 1), rep_vsat_*_v (the replica CG's Vds minus its vdss), i_bias_ua and
i_bias_lp_ua (block VDD current plus IREF), p_hg_mw and p_lp_mw (VDD times the
block, IREF and the three cells), settle_hg_pct, settle_lp_pct.

### ankra_bias_tran.sp

Power-up with EN and MODE high; MODE falls at 2.0 us and rises at 3.2 us; EN falls
at 4.4 us (high gain) and rises at 5.9 us; MODE falls at 7.4 us; EN falls at 8.6 us
(low power) and rises at 10.1 us; the run ends at 11.6 us. Prints i_cell_up_ma,
t_up_ns (power-up to 99 % of the settled current), i_cell_lp_tran_ma,
i_cell_hg_back_ma, tau_vg_ns (EN edge to VG at 1/e), t_vcas_after_vg_ns (VCAS at
half value minus VG at half value), i_off_ua and i_off_lp_ua (block VDD plus IREF,
EN low, each mode), i_cell_off_ua, i_cell_off_lp_ua, vg_off_mv, vcas_off_mv,
i_cell_return_ma, t_on_ns (EN rise to 99 %), i_cell_return_lp_ma, vmax_v (every
saved net, whole run), vmin_fall_v and vmin_rise_v (every saved net, 1.5 us after
each EN edge), vmin_mode_v (every saved net, 1.2 us after each of the three MODE edges),
off_rail_mv (largest distance of a block net from its nearer rail
while EN is low, both modes) and xa_off_mv (cell 1's XA while off, between two
off devices inside the cell).

### ankra_bias_loop.sp

The operating point from .op, then an AC current of 1 A into IREF, into the
replica diode node nrep and into the PMOS diode node pbias in turn, 10 kHz to
100 GHz, both modes. Prints peak_NODE_MODE_db (peak of |Z| over its 10 kHz value),
fpeak_NODE_MODE_mhz and re_min_NODE_MODE_ohm (least real part of Z; a negative
value would mark a loop with too little phase margin). Z(nrep) rises about 9 to 10
dB between 1 and 10 MHz, where Rls (the level shift) works against Rvg into C_VG
before Cls bypasses it; its phase stays within 31 degrees and its real part
positive, and above 100 MHz it falls to capacitive with no resonance.

### Figures (schematic)

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| i_cell_hg_ma | 3.995 | 3.865 | 3.866 | 4.065 | 4.103 |
| i_cell_lp_ma | 2.096 | 2.028 | 2.018 | 2.132 | 2.166 |
| v_iref_v, v_iref_margin_v | 0.503, 0.697 | 0.572, 0.509 | 0.606, 0.474 | 0.455, 0.865 | 0.470, 0.850 |
| vcas_v, vcas_lp_v | 1.011, 0.925 | 0.975, 0.938 | 1.000, 0.970 | 0.966, 0.877 | 0.922, 0.831 |
| cs_vsat_hg_v, cg_vsat_hg_v | 0.237, 0.458 | 0.171, 0.391 | 0.173, 0.439 | 0.236, 0.594 | 0.222, 0.555 |
| cs_vsat_lp_v, cg_vsat_lp_v | 0.236, 0.579 | 0.216, 0.464 | 0.219, 0.516 | 0.230, 0.723 | 0.220, 0.675 |
| rep_vsat_hg_v, rep_vsat_lp_v | 0.128, 0.132 | 0.212, 0.164 | 0.311, 0.270 | 0.107, 0.120 | 0.014, 0.014 |
| i_bias_ua, i_bias_lp_ua | 1051, 672 | 1019, 653 | 1023, 656 | 1067, 682 | 1064, 680 |
| p_hg_mw, p_lp_mw | 15.64, 8.35 | 13.62, 7.28 | 13.63, 7.25 | 17.51, 9.34 | 17.65, 9.47 |
| t_up_ns, t_on_ns | 688, 699 | 875, 884 | 929, 936 | 555, 567 | 529, 539 |
| tau_vg_ns, t_vcas_after_vg_ns | 115, 66 | 145, 75 | 139, 76 | 92, 55 | 97, 53 |
| i_off_ua, i_cell_off_ua | 0.130, 0.001 | 0.263, 0.002 | 0.003, 0.001 | 0.076, 0.001 | 1.558, 0.146 |
| vmax_v | 1.237 | 1.128 | 1.144 | 1.356 | 1.346 |
| vmin_fall_v, vmin_rise_v | -0.074, -0.033 | -0.044, -0.039 | -0.130, -0.045 | -0.090, -0.034 | -0.024, -0.022 |
| vmin_mode_v | -0.025 | -0.008 | -0.028 | -0.037 | -0.026 |
| off_rail_mv | 6.8 | 20.1 | 25.7 | 2.4 | 54.9 |
| peak_nrep_hg_db, re_min_nrep_hg_ohm | 9.9, 0.27 | 9.7, 0.20 | 9.8, 0.18 | 9.9, 0.30 | 9.1, 0.29 |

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
a cell), drain fed through a 1 mH bench choke (at `vdrain`, 1.05 V); both
modes (hg 4.0 mA, lp 2.1 mA). Prints, per mode (suffix _hg or _lp): id, vgs (CS), vgs_cg,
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

### ankra_cell_op.sp (ss, wcs passives, drain line at 0.93 V: not tt)

Slow silicon with the drain at 1.08 V less the choke drop. At -20 C, the
headroom at 4.0 mA: margin_cs (Vds - Vdsat - 0.1 V), margin_cg (Vds - Vdsat
- 0.3 V) and margin_vcas (0.9 V - VCAS), each >= 0 when met, with id, vgs,
vth and vdsat of CS and CG, vgs_cg, vcas, vds_cs, vds_cg. At 85 C, the gm of
CS and CG in both modes; a CS gm under 40 mS in high gain fails the run.
Suffixes name the step (cold_hg, hot_hg, hot_lp).

### Figures (schematic; tt from ankra_cell_ac, ss_hot from a copy of it at ss, wcs, 85 C, D at 0.93 V)

| figure (high gain / low power) | tt | ss_hot |
|---|---|---|
| current (mA) | 4.00 / 2.10 | 4.00 / 2.10 |
| gm CS (mS) | 45.5 / 29.3 | 42.7 / 27.7 |
| gm CG (mS) | 43.5 / 27.8 | 41.5 / 26.7 |
| C_in at G, 5 GHz (fF) | 451 / 414 | 424 / 390 |
| C_out at D (fF) | 189 / 179 | 193 / 184 |
| C_i,cg, C_o,cs (fF) | 146, 331 / 161, 274 | 152, 319 / 165, 267 |
| L_C max-flat (nH) | 0.36 / 0.79 | 0.39 / 0.86 |
| L_C tuned, per mode (nH) | 0.40 / 0.60 | 0.40 / 0.65 |
| VCAS wanted (V) | 0.858 / 0.778 | 0.899 / 0.817 |

ankra_cell_op at ss, -20 C, 4.0 mA: VCAS 0.923 V (23 mV over the 0.9 V
guide), margin_cs 0 V, margin_cg +0.21 V. The bias block sets VCAS from its
own leg, 1.000 V there (ankra_bias_op), so the CS sits higher than this
guide.

The same ac deck on the extracted cell (build/extracted/ankra_cell.spice
from `signoff extract signoff/ankra_cell.toml`), tt: C_in at G 492 / 449 fF,
C_out at D 208 / 208 fF, C_i,cg 199 / 218 fF, C_o,cs 365 / 324 fF; one L_C
for both modes 0.30 nH as extracted and 0.35 nH with the 3.2 ohm of lost
gate resistance restored at G. The amplifier's own tuning of L_C is in
spice/ankra.spice.
