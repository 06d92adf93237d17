# ANKRA

ANKRA is a hard IP block for IHP SG13G2: a 3.1 to 7 GHz distributed
low-noise amplifier for the UWB receiver of a body-area-network chip. Three
bandwidth-enhanced sg13_lv NMOS cascode cells (an inductor L_C between each
common-source drain and common-gate source) sit on 50 ohm artificial LC gate
and drain lines. A low-voltage cascode current mirror biases them from a
100 uA reference, with an enable pin EN and a mode pin MODE (1: high gain,
4.0 mA a cell; 0: low power, 2.1 mA a cell). VDD 1.08 to 1.32 V, junction
-20 to 85 C, RFIN from 50 ohm, RFOUT into 50 ohm and the next stage's
100 fF.

The two leaf cells, ankra_cell and ankra_bias, are drawn in Magic, clean in
DRC and LVS, and every row is simulated on their extraction. Not built yet:
the real-number model and the datasheet (signoff/pending lists each).

## Block diagram

```
                         VDD
                          |
                        L_CH 13 nH choke (+40 fF winding)
                          |
  VSS -- C_D -- R_D ----- d0 --1.2n-- d1 --1.5n-- d2 --1.5n-- d3 --1.2n-- d4 -- C_OUT -- RFOUT
       (AC-coupled back          |            |            |            (50 ohm || 100 fF)
        termination, rsil)    xcell1       xcell2       xcell3     ankra_cell x3 (drawn):
                                 |            |            |        CS -- L_C 0.45n -- CG, CG gate at VCAS
  RFIN -- C_IN -- g0 --1.2n-- g1 --1.5n-- g2 --1.5n-- g3 --1.2n-- g4 -- R_G -- VG
                                                                           |  C_VG 20 pF to VSS
  IREF, EN, MODE -----------------> [ankra_bias] (drawn) -> VG, VCAS ------+
```

Each line section is 600 fF (cell, junction wire, padding cap_cmim) on
1.5 nH: 50 ohm, cutoff 10.6 GHz. The ends are m-derived half-sections
(m = 0.6). R_G and R_D are rsil, 43 ohm at 27 C (50 ohm near 60 C); C_IN and
C_OUT are 10 pF. Every inductor is one lumped model (Q = 10 at 10 GHz),
outside the drawn core. The bias block sets every cell's current from a
replica of two of the cell's CS units, fed by long-L PMOS mirrors that
multiply IREF; MODE switches part of that current.

## Results

Every row on the extracted core, as signed off (both cells drawn, Magic's
capacitance extraction with each transistor's fingers joined back into its
drawn instances, strap resistances from the drawing in series at the cell's
ports), from the CI run of `signoff run signoff/ankra.toml` on this commit
(its report: build/signoff/ankra/spec/table.md). The schematic column is
`signoff sim ... --corner tt --schematic` of the same top level. The last
rows are the project's own.

| row | limit | tt, schematic | tt, extracted | worst corner, extracted | run |
|---|---|---|---|---|---|
| s21_hg: S21 least, high gain | >= 7 dB | 9.64 dB | 9.96 dB | 8.39 dB (ss_hot) | sp_hg |
| s21_lp: S21 least, low power | >= 3 dB | 4.70 dB | 5.40 dB | 3.79 dB (ss_hot) | sp_lp |
| S21 at 5 GHz, high / low | (figure) | 9.68 / 5.24 dB | 10.11 / 5.48 dB | 9.02 / 4.40 dB (ss_hot) | sp_hg, sp_lp |
| flat_hg, flat_lp (stretch): ripple | <= 1 dB | 0.26 / 0.92 dB | 0.90 / 0.45 dB | 1.17 / 1.19 dB (ff_cold), missed | sp_hg, sp_lp |
| nf_hg: NF most | <= 5.5 dB | 4.13 dB | 3.99 dB | 4.80 dB (ss_hot) | nf_hg |
| NF at 5 GHz | (figure) | 3.05 dB | 2.96 dB | 3.78 dB (ss_hot) | nf_hg |
| s11_hg, s11_lp: S11 most | <= -8 dB | -19.1 / -21.3 dB | -20.0 / -19.8 dB | -13.6 / -13.7 dB (ff_cold) | sp_hg, sp_lp |
| s22_hg, s22_lp: S22 most | <= -8 dB | -21.8 / -19.7 dB | -20.1 / -18.5 dB | -13.7 / -12.7 dB (ff_cold) | sp_hg, sp_lp |
| k_hg, k_lp: Rollett K least, 0.1-20 GHz | > 1 | 3.89 / 8.54 | 2.13 / 4.31 | 1.83 / 3.56 (ff_cold) | sp_hg, sp_lp |
| power_hg: supply power with IREF | <= 26 mW (tt) | 15.48 mW | 15.48 mW | | tran |
| rating: highest node | <= 1.65 V | 1.42 V | 1.42 V | 1.59 V (ff_cold, the choke model's inner node at power-up) | tran |
| main_tt, main: 5 GHz tone gain, transient | >= 7 dB | 9.63 dB | 10.08 dB | 8.99 dB (ss_hot) | tran |
| main_lp: the same after MODE falls | >= 3 dB | 5.21 dB | 5.46 dB | 4.43 dB (ss_hot) | tran |
| s21_hg_mc, s21_lp_mc: 12 mismatch samples, tt | >= 7 / 3 dB | | 9.75 / 5.03 dB least | | sp_hg, sp_lp |
| model_s21_hg, model_s21_lp, iip3_hg | | | not built | | pending |
| power_lp (own): low-power supply power | <= 8.5 mW (tt) | 8.32 mW | 8.32 mW | | tran |
| off_current (own): EN low, VDD plus IREF | <= 5 uA | 0.20 uA | 0.21 uA | 2.06 uA (ff_hot) | tran |
| main_return (own): gain after EN off and on | >= 7 dB | 9.63 dB | 10.08 dB | 8.99 dB (ss_hot) | tran |
| vmin (own): least node | >= -0.2 V | -0.11 V | -0.10 V | -0.13 V (ss_cold) | tran |
| s21_hg_mc_ss, s21_lp_mc_ss (own): mean - 3 sigma, 12 samples, ss_hot | >= 7 / 3 dB | | | 8.02 / 3.11 dB | sp_hg, sp_lp |
| cell_current_mc (own): sigma/mean, 12 samples, tt | <= 3 % | | 2.84 % | | bias |
| nf_hg_drawn (own): NF, schematic cell with the drawn wiring | <= 5.5 dB | | 3.99 dB | 4.80 dB (ss_hot) | nf_hg_drawn |

Also from the tran runs (extracted): each cell 3.95 mA in high gain and
2.09 mA in low power at tt (3.80 to 4.05 mA over the corners); VDD - V(IREF)
at least 0.47 V (ss_cold); the 5 GHz gain within 0.5 dB of its final value
747 ns after EN rises at tt (578 to 1018 ns over the corners). The CS sits
0.022 to 0.026 V under the kit's instantaneous vdss at the trough of the
-10 dBm tone at 1.08 V (cs_vdss_margin_v, ss_hot and ss_cold): listed in
signoff/pending after three attempts.

The bench reference mirror (40u/4u sg13_lv_pmos) and the real 50 ohm source,
50 ohm || 100 fF load and 1 kohm EN and MODE drive are in every bench.

![S-parameters at tt](doc/plots/sparams_tt.png)
![Noise figure at tt](doc/plots/nf_tt.png)

The curves at tt on the extracted core, from `make plots` (doc/plots/).

## Layout

| cell | size | drc, lvs, pex | its own row | layout fault |
|---|---|---|---|---|
| ankra_cell | 100.8 x 42.8 um (4311 um2) | pass (signoff/ankra_cell.toml) | gm at 5 GHz into 50 ohm, >= 35 mS: 37.5 to 44.7 mS (least ff_hot) | cs_gate_link, caught by lvs |
| ankra_bias | 142.3 x 158.1 um (22491 um2) | pass (signoff/ankra_bias.toml) | one cell's current, 3.8 to 4.2 mA: 3.87 to 4.11 mA | |

![ankra_cell](doc/plots/ankra_cell_layout.png)
![ankra_bias](doc/plots/ankra_bias_layout.png)

The pictures come from `make layout-plots` (KLayout in batch). The straps of
each cell, as drawn: gate feed 0.15 ohm, drain strap 0.13 ohm, source return
0.13 ohm, XA and XB 0.15 ohm each (layout/ankra_cell.tcl states their
squares and cuts); spice/ankra.spice carries them with the units' own
contacts in series at the cell's ports.

## Corners beyond the lock

`make crossings` ran the amplifier on the extracted core and both blocks'
shortest benches at nine crossings of the specification's ranges (slow and
cold at both supplies, fast and hot at low supply, typical hot-low and
cold-high, and passives against transistors at both ends). Every locked row
and every project row held: least S21 8.44 / 3.86 dB, most NF 4.79 dB, at
ff with wcs passives at 1.08 V and 85 C; highest node 1.56 V; least node
-0.13 V. Missed there: the flatness stretch rows (up to 1.26 dB), the
low-power S21 budget (3.86 against 4.0 dB) and the CS and CG headroom over
the instantaneous vdss under the -10 dBm tone (down to -0.026 V);
doc/crossings.md has the table and the run.

`make choke` swept the choke's winding capacitance on the extracted core
with mismatch at 3 sigma at ss_hot: every row holds up to 160 fF (the
low-power mismatch row fails at 220 fF), and without mismatch up to 340 fF
(doc/choke.md).

## Commands

    make          # netlists, layout, then sp_hg sp_lp nf_hg tran at tt (signoff sim)
    make test     # what CI runs: tclsh tests/all.tcl, then signoff run on each configuration

`make layout` draws both cells into build/gds/ and writes the netlists that
the rows simulate (build/merged/), `make blocks` runs the leaf cells' own
design benches (benches/blocks/), `make crossings` the crossings of the
specification's ranges (doc/crossings.md), `make choke` the sweep of the
choke's winding capacitance (doc/choke.md), `make plots` and
`make layout-plots` the pictures above. `bash .ci/run` installs what is
missing and runs `make test`; on a clean clone on 8 cores, with an empty HOME and no copy of the lock beside it (so signoff's lock check reads N/A there; `signoff lock` in the project passes), it took 332 s: `make test` with the layouts, the tcltest cases (128 passed, 0 failed) and the three configurations. Its log ends on signoff's
verdicts, after a line with the time.

## Tools

- The IHP SG13G2 kit under PDK_ROOT (/opt/pdk): ngspice models, xschem
  symbols, Magic device generators and rules, KLayout and netgen decks.
- ngspice (45, with the kit's OSDI models), xschem, Magic, netgen, tclsh 8.6
  with tcltest, and Python with KLayout's module ($PYTHON_EXE) for the
  EXTBlock step and the layout pictures.
- `signoff`, the sign-off command of this machine: the project needs it,
  and writes no check of its own in its place. Its last line is the
  verdict; only SIGNOFF PASS is signed off. The last CI run ended SIGNOFF OPEN for signoff/ankra.toml (only the model rows open) and SIGNOFF PASS for signoff/ankra_cell.toml and signoff/ankra_bias.toml; signoff/pending lists every open item with its reason.

## Where things are

| folder | what |
|---|---|
| xschem/ | the leaf cells, ankra_cell and ankra_bias, as xschem schematics with symbols |
| layout/ | the Magic Tcl scripts that draw them |
| spice/ | the hand-written top level (ankra.spice) and the inductor model (ankra_ind.spice) |
| benches/ | the sign-off benches and, in blocks/, the leaf cells' design benches |
| scripts/ | measurement scripts, the save list of the transient, the finger join, the EXTBlock step and the layout pictures |
| tests/ | tcltest cases of the scripts, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations, the copy of the locked limits, and the pending list |
| doc/ | design failures, the design review's findings with their runs, the crossings, the choke condition, the plots |

Generated files (netlists, layouts, runs, raw files) go to build/ and are
never committed.
