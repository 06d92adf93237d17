# Crossings of the specification's ranges

The lock's five corners put slow silicon at low supply and fast silicon at
high supply. We also ran the amplifier where the ranges cross:

| crossing | silicon, supply, junction, passives |
|---|---|
| ss_cold_lo | ss, 1.08 V, -20 C, wcs passives |
| ss_cold_hi | ss, 1.32 V, -20 C, wcs passives |
| ff_hot_lo | ff, 1.08 V, 85 C, bcs passives |
| tt_hot_lo | tt, 1.08 V, 85 C, typical passives |
| tt_cold_hi | tt, 1.32 V, -20 C, typical passives |
| ss_bcs_hot_lo | ss, 1.08 V, 85 C, bcs passives |
| ss_bcs_cold_hi | ss, 1.32 V, -20 C, bcs passives |
| ff_wcs_hot_lo | ff, 1.08 V, 85 C, wcs passives |
| ff_wcs_cold_hi | ff, 1.32 V, -20 C, wcs passives |

At each: the bias block's and the cell's shortest benches (ankra_bias_op,
ankra_cell_op, schematic cells), sp_hg, sp_lp and nf_hg; tran at
ff_wcs_cold_hi (the rating), ss_cold_lo and ff_hot_lo (headroom). The
amplifier's benches run on the extracted core as signoff/ankra.toml
configures it. Run: `make crossings` on the commit that moves the terminations to rppd
(L_C 0.42 nH), 16.5 minutes on two ngspice runs at a time; every figure is
in its table, build/crossings/table.md.

## Worst over the crossings

| figure | limit | worst | where |
|---|---|---|---|
| S21 least, high gain | >= 7 dB (budget 8.0) | 8.80 dB | ff_wcs_hot_lo |
| S21 least, low power | >= 3 dB (budget 4.0) | 4.09 dB | ff_wcs_hot_lo |
| NF most | <= 5.5 dB (budget 5.0) | 4.70 dB | ff_wcs_hot_lo |
| S11 most, HG / LP | <= -8 dB | -17.0 / -16.5 dB | ss_bcs_hot_lo |
| S22 most, HG / LP | <= -8 dB | -16.4 (ss_cold_lo) / -15.9 dB (ss_bcs_cold_hi) | |
| K least, HG / LP | > 1 | 1.87 (ss_cold_hi) / 3.78 (ss_bcs_cold_hi) | |
| ripple, HG / LP (stretch) | <= 1 dB | 1.08 (ss_cold_hi), missed / 0.90 dB (ss_bcs_hot_lo) | |
| tran: gain HG / LP / after EN | >= 7 / 3 / 7 dB | 9.38 / 4.87 / 9.38 dB | ff_hot_lo |
| tran: highest node | <= 1.65 V | 1.547 V | ff_wcs_cold_hi |
| tran: least node | >= -0.2 V | -0.128 V | ss_cold_lo |
| tran: off current | <= 5 uA | 1.87 uA | ff_hot_lo |
| tran: CS Vds over vdss under the tone | >= 0 (budget) | -0.026 V, missed | ss_cold_lo |
| tran: CG Vds over vdss under the tone | >= 0 (budget) | -0.005 V, missed | ff_hot_lo |
| tran: wake-up | (figure) | 1020 ns | ss_cold_lo |
| cell current, HG / LP (ankra_bias_op) | (figure) | 3.87 to 4.06 / 2.02 to 2.13 mA | ss_cold_lo, ff_wcs_cold_hi |
| VDD - V(IREF) | >= 0.3 V | 0.474 V | ss_cold_lo |

Every locked row and every project row that holds at every corner holds at
every crossing. The misses:

- The high-gain flatness stretch row at three crossings, all at 1.32 V and
  -20 C: 1.08 dB at ss_cold_hi, 1.06 dB at ff_wcs_cold_hi, 1.01 dB at
  ss_bcs_cold_hi (doc/failures.md, item 47). The low-power one holds.
- The CS under the instantaneous vdss at 1.08 V, and the CG 5 mV under it
  at ff, 1.08 V, 85 C, both at the trough of the -10 dBm tone: listed
  (cs_headroom). Every gain figure of the same runs is met.
- power_lp reads 9.33 mW at ff_wcs_cold_hi: the row is set at tt only,
  and signoff sim judges it at whatever corner it runs.
- ankra_cell_op's margin_vcas (VCAS under 0.9 V for the first cut's bias
  block) reads -0.023 V at ss_cold_lo. That guide belonged to the first
  cut's PMOS-fed VCAS leg; the present block sets VCAS at 1.000 V there
  with its own headroom (ankra_bias_op, rep_vsat 0.31 V).
