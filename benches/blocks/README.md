# Block benches

The leaf cells' own design benches, run on the schematic cells by
`make blocks`, each from build/blocks/NAME/. Each deck sets its corner in
its first lines, and `make crossings` strips those lines from its copies.

| deck | corner | shows |
|---|---|---|
| ankra_bias_op.sp | tt, 1.2 V, 27 C | both modes' operating point, with three cell loads on the choke's 13 ohm |
| ankra_bias_tran.sp | tt, 1.2 V, 27 C | power-up, MODE and EN twice in both modes: timing, off state, node extremes |
| ankra_bias_loop.sp | tt, 1.2 V, 27 C | impedance of the diode loops at IREF, nrep and pbias, 10 kHz to 100 GHz |
| ankra_cell_ac.sp | tt, 27 C, D at 1.05 V | cell bias, capacitances, the L_C sweep, RCAS and CCAS |
| ankra_cell_op.sp | ss, wcs passives, 1.08 V less the choke drop | headroom at -20 C, gm at 85 C |

The bias decks take their currents from a transient after power-up, never
from an operating point. The cell decks bias the cell from ideal bench
sources, and a deck that misses its current exits with status 1.
