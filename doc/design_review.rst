Design review findings
======================

Every finding of the plan's reviews, with its failing case, its severity,
the fix in the design (or why there is none) and the test or run that covers
it, with its result now. "CI" is ``signoff run signoff/ankra.toml`` at the
five corners (tt, ss_hot, ss_cold, ff_cold, ff_hot) on the extracted core,
as signed off: both leaf cells drawn, extracted by Magic (capacitance only)
with each transistor's fingers joined back into its drawn instances. Figures
are from the CI run recorded in the README unless a run is named.

.. list-table::
   :header-rows: 1
   :widths: 7 25 7 27 34

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and result now
   * - R1
     - A stacked cascode mirror puts IREF at two VGS, above VDD at
       ss_cold, and leaves the CG 0.32 V where it needs 0.42 V.
     - high
     - Low-voltage cascode mirror, IREF on one (self-cascode) diode, VCAS
       from its own leg; the bench reference is a PMOS mirror from VDD.
     - tran prints v_iref_margin_v at every corner (CI): least 0.474 V
       (ss_cold), against 0.3 V wanted.
   * - R2
     - 1.5 mA a cell in low power gives about 2.8 dB at ss_hot, under the
       3 dB row.
     - high
     - Low power at 2.1 mA a cell, the replica's current switched by MODE.
     - sp_lp at every corner (CI): least S21 4.01 dB at ss_hot; tran:
       2.09 mA a cell at tt.
   * - R3
     - The kit's rfmode gate resistance is 40 ohm an instance; one device a
       CS gives NF about 5.7 dB at ss_hot, and extraction drops it.
     - high
     - Ten instances a CS and a CG; the extracted fingers are joined back
       into those ten instances, so the simulated core carries the drawn
       gate resistance (see R12).
     - nf_hg at every corner (CI): most 4.72 dB (ss_hot); nf_hg_drawn, the
       schematic cell with the drawn wiring, reads the same 4.72 dB.
   * - R4
     - Constant-k end half-sections near cutoff: S11 about -9.8 dB and S22
       about -9.3 dB at 7 GHz.
     - medium
     - m-derived (m = 0.6) ends on both lines, with C_L, the DC-block
       plates and the choke's winding counted in the end shunt C.
     - sp_hg, sp_lp (CI): S11 most -17.1 dB (ff_hot), S22 most -16.0 dB
       (ff_cold); -20.7 and -20.2 dB at tt in high gain.
   * - R5
     - A choke sized for 60 mV drop (5.7 nH) reflects at the back
       termination: S22 -7.3 dB at ss_hot, +-1 dB of low-band ripple.
     - medium
     - L_CH = 13 nH; its 0.17 V drop paid for by the low-voltage mirror.
     - sp_hg, sp_lp (CI): S22 at most -16.0 dB at every corner.
   * - R6
     - .noise counts the 50 ohm load: +0.19 dB at tt, +0.29 dB at ss_hot.
     - medium
     - Load and fixture resistors noiseless; NF is IEEE with the source at
       290 K.
     - tcltest nf-pad6-quiet (6.0206 dB) and nf-pad6-noisy-load
       (9.0309 dB): both pass.
   * - R7
     - The tran bench never stresses the rating in high gain; EN-off from
       high gain kicks the choke up to 1.64 V.
     - medium
     - Stress tone in both modes, EN falls from high gain with the tone on,
       MODE and EN rise with VDD up; VG falls first through Rvg into C_VG.
     - tran (CI): vmax_v at most 1.579 V (ff_hot); ankra_bias_tran: tau_vg 92 to 145 ns, VCAS falls
       53 to 76 ns after VG.
   * - R8
     - "L_C bypassed" as a planted fault fails no row by a wide margin.
     - low
     - The planted circuit fault is R_G returned to VSS.
     - [[fault]] rg_to_vss, fails spec:s21_hg (CI): caught.
   * - R9
     - The CG gates are AC ground only in the model; a shared VCAS net of
       0.2 nH resonates near 11 GHz and can take K under 1.
     - medium
     - Each cell's VCAS through its own rppd into a local cap_rfcmim;
       series L on the VG and VCAS wiring; K on 200 points a decade.
     - sp_hg, sp_lp k_min (CI): least 1.90 (high gain, ff_cold), 3.77 (low
       power).
   * - R10
     - The model's planned parameters miss inductor loss, gate resistance
       and the lines' image impedance, each over 0.5 dB.
     - medium
     - The model reads R_S and R_P per section, the cell's conductances and
       builds H(f) from image-impedance sections.
     - Rows model_s21_hg and model_s21_lp, bench model at every corner
       (CI): at most 0.023 dB at 5 GHz (ss_hot), 0.28 dB over the band.
       tests/model.test: three lossy sections against their hand-worked
       S21 (-0.86890 - j0.17947), and the same test fails with a section's
       C doubled or the inductor loss left out. Without the cell's reverse
       transfer the model read 0.21 dB high at 5 GHz (doc/failures.md,
       item 43).
   * - R11
     - One small replica sets all three cells' current: sigma 5.2 %, S21
       sigma 0.3 dB, 9 of 60 samples under 7 dB at ss_hot.
     - high
     - Replica of two units of the cell's CS device, IREF multiplied on the
       PMOS side by long-L mirrors of large gate area; rows for S21 at
       ss_hot (3 sigma) and for the cell current's spread.
     - CI rows cell_current_mc: sigma/mean 2.84 % at tt (limit 3 %);
       s21_hg_mc_ss: mean less 3 sigma 8.38 dB; s21_lp_mc_ss: 3.32 dB.
   * - R12
     - Extraction splits each RF device into fingers, each with the kit's
       per-device gate resistance: the CS arrays fall from 4.6 to about
       1 ohm, NF reads 0.8 dB better at ss_hot and L_C halves.
     - high
     - The plan restored 3.2 ohm at each G. Found instead (doc/failures.md,
       item 33): the fingers are joined back into the drawn instances by
       scripts/merge_fingers.tcl, which gives CS and CG their drawn gate
       resistance from the kit's own model; no restored resistance. L_C
       tuned on that netlist in both modes.
     - nf_hg_drawn (CI, every corner): 4.72 dB at ss_hot, equal to nf_hg to
       0.0001 dB; signoff checks the joined netlist against the schematic.
   * - R13
     - Capacitance-only extraction misses the bus resistance: 2 ohm more
       on a CS gate gives NF 5.47 dB at ss_hot.
     - medium
     - layout/ankra_cell.tcl states the squares and cuts of each strap;
       spice/ankra.spice carries them in series at the cell's ports.
     - Drawn: gate feed 0.15 ohm, drain strap 0.13 ohm, source return
       0.13 ohm, XA and XB 0.15 ohm each, plus the units' contacts
       0.068 ohm a terminal; all rows met with them (CI).
   * - R14
     - ss_hot keeps 0.39 dB of S21 and 0.33 dB of NF margin.
     - high
     - 4.0 mA a cell (gm 42.7 mS at ss_hot), L_C and padding retuned,
       10 pF DC blocks, 43 ohm terminations.
     - CI: S21 least 8.76 dB (high gain) and 4.01 dB (low power) at
       ss_hot, NF 4.72 dB; the low-power budget (4.0 dB) is met with the
       rppd terminations (doc/failures.md, item 47). The 0.8 dB flatness
       budget is missed (0.998 dB at ss_cold), pending.
   * - R15
     - The choke's winding bound (280 fF) leaves no margin: 8 of 20
       mismatch samples under 7 dB at the bound.
     - medium
     - Bound derived again on the extracted core, mismatch at 3 sigma.
     - ``make choke`` (doc/choke.md), extracted core with mismatch at
       3 sigma at ss_hot: every binding and project row holds up to
       340 fF, the largest value swept (least margin 0.17 dB, low-power
       mismatch row at 280 fF); the flatness stretch rows hold up to
       160 fF. The datasheet states 160 fF.
   * - R16
     - vcas_int dips to -0.28 V at tt when EN rises.
     - medium
     - The off sequence pulls every bias node to its rail through its own
       switch; the layout shields the EN and MODE inverter outputs from
       EN and MODE with grounded lines (doc/failures.md, item 28b).
     - Project row vmin, tran at every corner (CI): least -0.128 V (ss_cold), was -0.29 V before the shields;
       ankra_bias_tran prints vmin_fall_v, vmin_rise_v and vmin_mode_v
       (schematic, at most -0.130 V, ss_cold).
   * - R17
     - The CS leaves saturation under the -10 dBm tone at ss, 1.08 V,
       -20 C (0.11 V against vdss 0.156 V).
     - medium
     - VCAS raised in high gain (Rx, Rx2), headroom split between CS and
       CG.
     - tran prints cs_vdss_margin_v and cg_vdss_margin_v (CI): CS -0.026 V
       at ss_cold and -0.008 V at ss_hot against the instantaneous vdss,
       CG at least +0.028 V. Missed after three attempts, pending
       (doc/failures.md, item 28).
   * - R18
     - A replica widened by MODE with an NMOS multiplier reads 9.44 mW in
       low power, over the 8.5 mW row.
     - high
     - Multiplier on the PMOS side, the replica's current switched by MODE
       through the MP_hg cascode gates.
     - power_lp (CI): 8.32 mW at tt; power_hg 15.48 mW.
   * - R19
     - Area scaling alone overstates the mismatch gain: the per-instance
       length draw and a 10u/1u bench mirror give 2.7 to 2.9 %.
     - medium
     - Budget 3 %; bench mirror 40u/4u; multiplier inputs of 120 um2.
     - cell_current_mc (CI): 2.84 % at tt.
   * - R20
     - The drawn gate resistance restored for NF only leaves S21 0.2 to
       0.4 dB high on the extracted core.
     - high
     - The joined netlist carries the drawn gate resistance in every row
       (see R12).
     - Every S-parameter, noise and transient row of CI runs on it.
   * - R21
     - 1 ohm of gate feed and 0.3 ohm of source return cost 0.43 dB of S21
       at ss_hot.
     - medium
     - Gate feed 0.15 ohm, drain strap 0.13 ohm, source return 0.13 ohm as
       drawn (targets 0.5, 0.5, 0.15 ohm).
     - See R13.
   * - Second review, case 1
     - No locked row holds the low-power range, the off state or the
       return after EN.
     - medium
     - Rows power_lp, off_current and main_return.
     - CI: 8.32 mW at tt; at most 2.06 uA (ff_hot); least 8.88 dB
       (ss_hot).
   * - Second review, case 2
     - "No resonance below 20 GHz" allows a choke of under 5 fF winding,
       which cannot be built.
     - low
     - The choke carries a 40 fF winding estimate; the datasheet states
       the largest winding C at which the rows hold.
     - ``make choke`` (doc/choke.md).
   * - Model build, case 1
     - A unilateral cell (Y11, Y21 and Y22 only) puts the model 0.21 dB
       high at 5 GHz and 0.51 dB over the band in high gain (tt).
     - medium
     - The cell's reverse transfer (g_fb, c_fb) in the model and a nodal
       solve of both lines (doc/failures.md, item 43).
     - Rows model_s21_hg and model_s21_lp (see R10).
   * - Model build, case 2
     - A real cubic fitted to every tone within 1 dB gives IIP3 5.7 and
       16.2 dBm, where a transistor two-tone run gives 3.85 and 4.76 dBm
       (tt).
     - medium
     - A complex cubic (AM-AM and AM-PM) fitted to the tones up to the
       first one 0.2 dB off the small-signal gain (doc/failures.md,
       item 46).
     - iip3_hg (CI, stretch): 4.36 dBm at tt (4.55 dBm in low power);
       ``make twotone``: 4.17 and 4.66 dBm.
   * - Datasheet, case 1
     - The off time read as the amplifier's gain. Rated RF input, ground
       return and rating source were missing.
     - medium
     - Off row narrowed to the model bench's measure, the rest stated.
     - Model bench (CI): 51 ns at tt.
