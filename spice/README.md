# spice

Hand-written SPICE of the levels above the leaf cells.

- ankra.spice: `.subckt ankra RFIN RFOUT IREF EN MODE VDD VSS`, the whole
  amplifier: gate and drain lines with their m-derived ends, three
  ankra_cell and their L_C, the terminations (rsil), DC blocks and bypasses
  (cap_cmim), the choke, ankra_bias, and the wire-load estimates (the kit's
  cparasitic, and series inductance on the VG and VCAS distribution) that
  stand until the cells are drawn. Each size has its reason beside it.
- ankra_ind.spice: the one lumped inductor model (Q = 10 at 10 GHz), used
  for every inductor, the wire-inductance estimates included.

Every bench deck includes both files; signoff supplies the leaf cells from
their xschem netlists.
