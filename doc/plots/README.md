# plots

Generated files: `make plots` writes them with scripts/plots.gp (gnuplot)
from the sp_hg, sp_lp and nf_hg runs at tt (signoff sim, extracted core). Made
again after any change of the design; not made by CI.

- sparams_tt.png: S21, S11 and S22 in both modes, 0.5 to 12 GHz.
- nf_tt.png: the noise figure in high gain, 2 to 10 GHz.
- ankra_cell_layout.png, ankra_bias_layout.png: the drawn cells, from
  `make layout-plots` (scripts/layout_png.py, KLayout in batch, the kit's
  layer colours).
