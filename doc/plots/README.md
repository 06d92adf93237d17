# plots

Generated files, each made again after any change of the design and not
made by CI:

| file | generator | what |
|---|---|---|
| sparams_tt.png, nf_tt.png | `make plots` (scripts/plots.gp, gnuplot) | S21, S11 and S22 of both modes, 0.5 to 12 GHz, and the high-gain noise figure, 2 to 10 GHz, at tt from sp_hg, sp_lp and nf_hg (signoff sim, extracted core) |
| s21_over_temperature.png, s21_over_supply.png, nf_over_temperature.png, nf_over_supply.png | `make characterise` (scripts/characterise.tcl, gnuplot) | S21 and noise figure of both modes at tt over -20, 27 and 85 C (1.2 V) and over 1.08, 1.2 and 1.32 V (27 C), extracted core |
| ankra_cell_layout.png, ankra_bias_layout.png | `make layout-plots` (scripts/layout_png.py, KLayout in batch) | the drawn cells in the kit's layer colours |
