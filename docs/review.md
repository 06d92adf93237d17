# Design review findings and their runs

The plan's review (ANKRA design review, findings R1 to R10) and a second
reading of the plan (cases 1 and 2 below), each with the test or run that
covers it and its result now. "CI" is `signoff run signoff/ankra.toml`
(every corner: tt, ss_hot, ss_cold, ff_cold, ff_hot); figures are from the
schematic.

| finding | fix in the design | test or run | result now |
|---|---|---|---|
| R1: a stacked cascode mirror does not fit under 1.08 V | low-voltage cascode mirror, IREF at one VGS, VCAS from its own leg (ankra_bias); bench reference is a sg13_lv_pmos mirror from VDD (benches/fixture.inc) | tran prints v_iref_margin_v, cs_vds_min_v, cg_vds_min_v at every corner in CI; ankra_bias_op run once at ss 1.08 V -20 C | tt: VDD - V(IREF) 0.64 V, least CS Vds 0.17 V, least CG Vds 0.46 V under the -10 dBm tone; ss 1.08 V -20 C (bias bench): margin 0.44 V, CS 0.113 V over Vdsat. Printed, not gated by a row. |
| R2: 1.5 mA in low power leaves no room over 3 dB | MODE leg for about 2.1 mA a cell | sp_lp at every corner (CI); tran i_cell1_lp_ma | 2.10 mA a cell at tt; S21 least 5.15 dB at tt, 3.77 dB at ss_hot (limit 3 dB) |
| R3: 40 ohm of rfmode gate resistance per instance; extraction drops it | CS and CG each ten sg13_lv_nmos instances with rfmode=1, no m= | nf_hg at every corner (CI) | NF most 4.32 dB at tt, 5.17 dB at ss_hot (limit 5.5 dB). The extracted-cell part needs the layout: not run (pending: extracted_gate_r) |
| R4: constant-k ends spoil S11, S22 near 7 GHz | m-derived (m = 0.6) end half-sections on both lines, end shunt C counting C_L, the DC-block plates and the choke | sp_hg, sp_lp at every corner (CI); an ideal ladder run (spice/ankra.spice header) | S11 most -19.3 dB, S22 most -19.4 dB at tt (high gain); worst -14.4 and -14.1 dB at ff_cold |
| R5: a small choke reflects at the back termination | L_CH = 13 nH, 140 mV drop at 10.5 mA | sp_hg, sp_lp at every corner (CI) | S22 at most -14.1 dB at every corner; low-band ripple under 1 dB everywhere |
| R6: the NF bench would count the load's noise | load and fixture resistors noisy=0 (benches/nf.sp, fixture.inc) | tcltest nf-pad6 cases (tests/nf.test): matched 6 dB pad at 290 K reads 6.0206 dB, with a noisy load 9.0309 dB | both pass (tclsh tests/all.tcl) |
| R7: the tran bench never stresses the rating in high gain | stress tone in both modes, EN falls from high gain with the -10 dBm tone on, MODE and EN rise; VG falls through 5 kohm into C_VG (tau 110 ns), VCAS after | tran at every corner (CI): vmax_v; ankra_bias_tran for the EN sequence | vmax_v 1.45 V at tt, 1.63 V at ff_cold (the choke model's inner node at power-up; docs/failures.md); tau_vg 110 ns, VCAS falls 115 ns after VG (bias bench, tt) |
| R8: "L_C bypassed" would not be caught | planted fault: R_G returned to VSS (tests/faults/rg_to_vss.patch) | [[fault]] rg_to_vss, fails spec:s21_hg, in CI | caught. Also run: with this cell L_C bypassed costs more than R8 said (6.34 against 7.58 dB, docs/failures.md) |
| R9: CG gates are AC ground only in the model | each cell's VCAS through its own 494 ohm rppd into a local 1.49 pF cap_rfcmim; series L estimates on VG (0.5 nH) and VCAS (0.2 nH bus, 0.2 nH a cell) in spice/ankra.spice; K on 200 points a decade | sp_hg, sp_lp k_min at every corner (CI) | K least 3.34 (ff_cold, high gain); CG gate node has no resonance below 28.9 GHz (ankra_cell_ac) |
| R10: the model's parameters miss what sets S21 | the model reads R_S and R_P per section, the cell's conductances, image impedance | the model's test case (a known lossy 3-section line) | the model is not built: not run (pending: model) |
| Second review, case 1: every row passes if MODE saves no power, EN never turns off, or the amplifier stays dead after EN cycles | tran measures p_lp_mw, i_off_ua and gain_re_db (the 5 GHz gain after EN falls and rises again); the project's own rows power_lp (<= 8.5 mW, tt), off_current (<= 5 uA) and main_return (>= 7 dB) hold them | CI, rows power_lp, off_current, main_return | met: 7.77 mW at tt; 0.06 uA at tt, 0.56 uA at ff_hot; 9.09 dB at tt, 8.02 dB at ss_hot |
| Second review, case 2: the datasheet would demand a choke that cannot be built (no resonance below 20 GHz means under 5 fF) | the choke carries an estimate of its winding capacitance, 40 fF across it, counted in d0's end shunt C; the datasheet condition becomes the largest capacitance at which the rows pass | `make choke`: sp_hg and sp_lp at every corner, winding C from 40 to 340 fF (docs/choke.md) | see docs/choke.md; the noise and transient benches were not swept |
