# plots

Generated files: `make plots` writes them with scripts/plots.gp (gnuplot)
from the sp_hg, sp_lp and nf_hg runs at tt (signoff sim, schematic). Made
again after any change of the design; not made by CI.

- sparams_tt.png: S21, S11 and S22 in both modes, 0.5 to 12 GHz.
- nf_tt.png: the noise figure in high gain, 2 to 10 GHz.
