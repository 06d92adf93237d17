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
DRC and LVS, and every row is simulated on their extraction. A real-number
SystemVerilog model (model/ankra.sv) takes its parameters from the
extracted cells at each corner. The datasheet is doc/datasheet.md, and the
design note doc/design.md.

| pin | description |
|---|---|
| RFIN | RF input from 50 ohm, AC-coupled inside |
| RFOUT | RF output into 50 ohm and 100 fF, AC-coupled inside |
| IREF | 100 uA reference, sunk |
| EN | 1 on, 0 off (VDD logic) |
| MODE | 1 high gain, 0 low power (VDD logic) |
| VDD, VSS | 1.08 to 1.32 V supply, ground |

## Block diagram

```
                         VDD
                          |
                        L_CH 13 nH choke (+40 fF winding)
                          |
  VSS -- C_D -- R_D ----- d0 --1.2n-- d1 --1.5n-- d2 --1.5n-- d3 --1.2n-- d4 -- C_OUT -- RFOUT
       (AC-coupled back          |            |            |            (50 ohm || 100 fF)
        termination, rppd)    xcell1       xcell2       xcell3     ankra_cell x3 (drawn):
                                 |            |            |        CS -- L_C 0.42n -- CG, CG gate at VCAS
  RFIN -- C_IN -- g0 --1.2n-- g1 --1.5n-- g2 --1.5n-- g3 --1.2n-- g4 -- R_G -- VG
                                                                           |  C_VG 20 pF to VSS
  IREF, EN, MODE -----------------> [ankra_bias] (drawn) -> VG, VCAS ------+
```

Each line section is 600 fF (cell, junction wire, padding cap_cmim) on
1.5 nH: 50 ohm, cutoff 10.6 GHz. The ends are m-derived half-sections
(m = 0.6). R_G and R_D are 43 ohm of rppd, flat over temperature; C_IN and
C_OUT are 10 pF. Every inductor is one lumped model (Q = 10 at 10 GHz),
outside the drawn core. The bias block sets every cell's current from a
replica of two of the cell's CS units, fed by long-L PMOS mirrors that
multiply IREF; MODE switches part of that current.

## Results

Every row on the extracted core, as signed off (both cells drawn, Magic's
capacitance extraction with each transistor's fingers joined back into its
drawn instances, strap resistances from the drawing in series at the cell's
ports), from the CI run of `signoff run signoff/ankra.toml` on this change
(its report: build/signoff/ankra/spec/table.md). The last rows are the
project's own.

| row | limit | tt | worst corner | run |
|---|---|---|---|---|
| s21_hg: S21 least, high gain | >= 7 dB | 9.91 dB | 8.76 dB (ss_hot) | sp_hg |
| s21_lp: S21 least, low power | >= 3 dB | 5.28 dB | 4.01 dB (ss_hot) | sp_lp |
| S21 at 5 GHz, high / low | (figure) | 10.03 / 5.41 dB | 8.93 / 4.37 dB (ss_hot) | sp_hg, sp_lp |
| flat_hg, flat_lp (stretch): ripple | <= 1 dB | 0.79 / 0.52 dB | 0.998 (ss_cold) / 0.79 dB (ff_hot) | sp_hg, sp_lp |
| nf_hg: NF most | <= 5.5 dB | 3.99 dB | 4.72 dB (ss_hot) | nf_hg |
| NF at 5 GHz | (figure) | 2.97 dB | 3.68 dB (ss_hot) | nf_hg |
| s11_hg, s11_lp: S11 most | <= -8 dB | -20.7 / -20.2 dB | -17.7 / -17.1 dB (ff_hot) | sp_hg, sp_lp |
| s22_hg, s22_lp: S22 most | <= -8 dB | -20.2 / -18.7 dB | -16.4 (ss_cold) / -16.0 dB (ff_cold) | sp_hg, sp_lp |
| k_hg, k_lp: Rollett K least, 0.1-20 GHz | > 1 | 2.19 / 4.41 | 1.90 / 3.77 (ff_cold) | sp_hg, sp_lp |
| power_hg: supply power with IREF | <= 26 mW (tt) | 15.48 mW | | tran |
| rating: highest node | <= 1.65 V | 1.42 V | 1.58 V (ff_hot) | tran |
| main_tt, main: 5 GHz tone gain, transient | >= 7 dB | 9.99 dB | 8.88 dB (ss_hot) | tran |
| main_lp: the same after MODE falls | >= 3 dB | 5.39 dB | 4.39 dB (ss_hot) | tran |
| s21_hg_mc, s21_lp_mc: 12 mismatch samples, tt | >= 7 / 3 dB | 9.70 / 4.91 dB least | | sp_hg, sp_lp |
| model_s21_hg, model_s21_lp: model against transistors, S21 at 5 GHz | <= 0.5 dB | 0.005 / 0.005 dB | 0.023 / 0.022 dB (ss_hot) | model |
| iip3_hg (stretch): IIP3 at 5 GHz from the model | >= -10 dBm | 4.36 dBm | | model |
| power_lp (own): low-power supply power | <= 8.5 mW (tt) | 8.32 mW | | tran |
| off_current (own): EN low, VDD plus IREF | <= 5 uA | 0.21 uA | 2.06 uA (ff_hot) | tran |
| main_return (own): gain after EN off and on | >= 7 dB | 9.99 dB | 8.88 dB (ss_hot) | tran |
| vmin (own): least node | >= -0.2 V | -0.10 V | -0.13 V (ss_cold) | tran |
| s21_hg_mc_ss, s21_lp_mc_ss (own): mean - 3 sigma, 12 samples, ss_hot | >= 7 / 3 dB | | 8.38 / 3.32 dB | sp_hg, sp_lp |
| cell_current_mc (own): sigma/mean, 12 samples, tt | <= 3 % | 2.84 % | | bias |
| nf_hg_drawn (own): NF, schematic cell with the drawn wiring | <= 5.5 dB | 3.99 dB | 4.72 dB (ss_hot) | nf_hg_drawn |

Also from the same runs (extracted): each cell 3.95 mA in high gain and
2.09 mA in low power at tt (3.80 to 4.05 mA over the corners); VDD - V(IREF)
at least 0.47 V (ss_cold); the 5 GHz gain within 0.5 dB of its final value
746 ns after EN rises at tt (576 to 1020 ns over the corners); the model
within 0.28 dB of the transistors over the band at every corner and at the
27 characterisation points. The CS sits 0.008 V (ss_hot) and 0.026 V
(ss_cold) under the kit's instantaneous vdss at the trough of the -10 dBm
tone at 1.08 V (cs_vdss_margin_v), and the ripple is over the plan's
0.8 dB budget: both listed in signoff/pending with their attempts.

The bench reference mirror (40u/4u sg13_lv_pmos) and the real 50 ohm source,
50 ohm || 100 fF load and 1 kohm EN and MODE drive are in every bench.

![S-parameters at tt](doc/plots/sparams_tt.png)
![Noise figure at tt](doc/plots/nf_tt.png)

The curves at tt on the extracted core, from `make plots` (doc/plots/). The
characterisation over 27 points of process, supply and temperature, both
modes, is doc/characterisation.md (`make characterise`, 59 minutes).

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
and every project row held: least S21 8.80 / 4.09 dB and most NF 4.70 dB,
at ff with wcs passives at 1.08 V and 85 C; highest node 1.55 V; least node
-0.13 V. Missed there: the high-gain flatness stretch row at three
crossings at 1.32 V and -20 C (up to 1.08 dB), and the CS and CG headroom
over the instantaneous vdss under the -10 dBm tone (down to -0.026 V);
doc/crossings.md has the table and the run.

`make choke` swept the choke's winding capacitance on the extracted core
with mismatch at 3 sigma at ss_hot: every binding and project row holds up
to 340 fF, the largest value swept, and the flatness stretch rows up to
160 fF (doc/choke.md).

## Commands

    make          # netlists, layout, then sp_hg sp_lp nf_hg tran at tt (signoff sim)
    make test     # what CI runs: tclsh tests/all.tcl, then signoff run on each configuration

| target | what | time |
|---|---|---|
| `make layout` | both cells into build/gds/, and the netlists the rows simulate (build/merged/) | 1 min |
| `make blocks` | the leaf cells' design benches (benches/blocks/) | |
| `make model-params` | the model's parameter file at each corner, build/model/ankra_model_CORNER.txt | 4 min a corner |
| `make twotone` | the transistor two-tone run that cross-checks the model's IIP3 at tt | 1 min |
| `make characterise` | 27 points, both modes, into doc/characterisation.md and doc/plots/ | 59 min |
| `make touchstone` | build/touchstone/ankra_{hg,lp}_{tt,ss_hot}.s2p for integrators (not committed) | 30 s |
| `make crossings` | the crossings of the specification's ranges (doc/crossings.md) | 17 min |
| `make choke` | the choke's winding capacitance swept (doc/choke.md) | 8 min |
| `make plots`, `make layout-plots` | the pictures in doc/plots/ | |

`bash .ci/run` installs what is missing and runs `make test`. On a clean
clone on 8 cores, with an empty HOME and no copy of the lock beside it (so
signoff's lock check reads N/A there; `signoff lock` in the project
passes), it took 1048 s for `make test`: the layouts, the tcltest cases (190
passed, 0 failed) and the three configurations, the model bench and the
planted fault model_drain_slip included. Its log ends on signoff's
verdicts, after a line with the time.

## Tools

- The IHP SG13G2 kit under PDK_ROOT (/opt/pdk): ngspice models, xschem
  symbols, Magic device generators and rules, KLayout and netgen decks.
- ngspice (45, with the kit's OSDI models), xschem, Magic, netgen, tclsh 8.6
  with tcltest, Icarus Verilog 13 (iverilog, vvp) for the model, and Python
  with KLayout's module ($PYTHON_EXE) for the EXTBlock step and the layout
  pictures. gnuplot (Debian gnuplot-nox) draws the curves of `make plots`
  and `make characterise`; CI does not need it.
- `signoff`, the sign-off command of this machine: the project needs it,
  and writes no check of its own in its place. Its last line is the
  verdict; only SIGNOFF PASS is signed off. The CI run of this change ended
  SIGNOFF PASS for signoff/ankra.toml, signoff/ankra_cell.toml and
  signoff/ankra_bias.toml. `signoff run signoff/ankra.toml --release`, run in the project
  (with the lock beside it), ended SIGNOFF PASS in 15.4 minutes, lock
  check passed. signoff/pending lists two of the plan's budgets still
  missed (flatness_budget, cs_headroom); they are the project's own rows,
  which signoff does not judge, so they do not hold the release.

## Where things are

| folder | what |
|---|---|
| xschem/ | the leaf cells, ankra_cell and ankra_bias, as xschem schematics with symbols |
| layout/ | the Magic Tcl scripts that draw them |
| spice/ | the hand-written top level (ankra.spice) and the inductor model (ankra_ind.spice) |
| model/ | the real-number SystemVerilog model (ankra.sv) |
| benches/ | the sign-off benches (the model's in model_*), the characterisation and two-tone configurations, and in blocks/ the leaf cells' design benches |
| scripts/ | measurement scripts, the model's fit, the characterisation tables, Touchstone, the save list of the transient, the finger join, the EXTBlock step and the layout pictures |
| tests/ | tcltest cases of the scripts and the model, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations, the copy of the locked limits, and the pending list |
| doc/ | the datasheet, the design note, the characterisation, design failures, the design review's findings with their runs, the crossings, the choke condition, the plots |

Generated files (netlists, layouts, runs, raw files, Touchstone and
parameter files) go to build/ and are never committed.
