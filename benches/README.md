# benches

The sign-off benches of ANKRA: plain ngspice decks that signoff runs at
every corner (signoff/ankra.toml). Each includes fixture.inc: the IP
(spice/ankra.spice), the bench reference of 100 uA through a sg13_lv_pmos
mirror from VDD, and EN and MODE through 1 kohm (noiseless fixture
resistors). Figures are printed as `name = number`; the scripts in
scripts/ print those that come from a written file.

| bench | deck | prints |
|---|---|---|
| sp_hg, sp_lp | sp_hg.sp, sp_lp.sp (MODE = 1, 0) around the body sp.sp | from scripts/sparam.tcl: s21_min_db, s21_max_db, s21_ripple_db, s11_max_db, s22_max_db (3.1 to 7 GHz), k_min, delta_max (0.1 to 20 GHz, 200 points a decade), s21_5g_db |
| nf_hg | nf.sp | from scripts/nf.tcl: nf_max_db, nf_min_db, nf_5g_db (IEEE, source at 290 K; noiseless load) |
| tran | tran.sp | p_hg_mw, gain_hg_db, gain_lp_db, p_lp_mw, i_off_ua, gain_re_db, v_iref_margin_v, cs_vds_min_v, cg_vds_min_v, i_cell1..3_ma, i_cell1_lp_ma; from scripts/vmax.tcl: vmax_v |

The transient's sequence is in its header: power-up, high gain, a -30 dBm
and a -10 dBm tone at 5 GHz, MODE down and up, EN down from high gain with
the -10 dBm tone on, EN up and the tone again. Gains are Fourier
amplitudes over ten whole cycles.

`make` runs the four at tt with `signoff sim`. blocks/ holds the leaf
cells' own design benches (`make blocks`).
