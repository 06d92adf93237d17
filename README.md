# ANKRA

ANKRA is a hard IP block for IHP SG13G2: a 3.1 to 7 GHz distributed
low-noise amplifier for the UWB receiver of a body-area-network chip. Three
bandwidth-enhanced sg13_lv NMOS cascode cells (an inductor L_C between each
common-source drain and common-gate source) sit on 50 ohm artificial LC gate
and drain lines; a low-voltage cascode current mirror biases them from a
100 uA reference, with an enable pin EN and a mode pin MODE (1: high gain,
about 3.5 mA a cell; 0: low power, about 2.1 mA a cell). VDD 1.08 to 1.32 V,
junction -20 to 85 C, RFIN from 50 ohm, RFOUT into 50 ohm and the next
stage's 100 fF.

This is the first cut: the whole amplifier as transistors, working at every
corner of the specification on the schematic with wire-load estimates. Not
built yet: the layout of the two leaf cells, the real-number model and the
datasheet (signoff/pending lists each).

## Block diagram

```
                         VDD
                          |
                        L_CH 13 nH choke (+40 fF winding)
                          |
  VSS -- C_D -- R_D ----- d0 --1.2n-- d1 --1.5n-- d2 --1.5n-- d3 --1.2n-- d4 -- C_OUT -- RFOUT
       (AC-coupled back          |            |            |            (50 ohm || 100 fF)
        termination, rsil)    xcell1       xcell2       xcell3     ankra_cell x3:
                                 |            |            |        CS -- L_C 0.6n -- CG, CG gate at VCAS
  RFIN -- C_IN -- g0 --1.2n-- g1 --1.5n-- g2 --1.5n-- g3 --1.2n-- g4 -- R_G -- VG
                                                                           |  C_VG 20 pF to VSS
  IREF, EN, MODE -----------------> [ankra_bias] ---> VG, VCAS ------------+
```

Each line section is 600 fF (cell, wire, padding cap_cmim) on 1.5 nH: 50 ohm,
cutoff 10.6 GHz. The ends are m-derived half-sections (m = 0.6): 1.2 nH into
180 fF. Every inductor is one lumped model (Q = 10 at 10 GHz), outside the
drawn core.

## Results

All figures from the schematic (transistor level, with the kit's rfmode RF
models, junction areas and estimated wire loads), from the CI run of
`signoff run signoff/ankra.toml` on this commit (its report:
build/signoff/ankra/spec/table.md). Rows are the specification's, locked;
the last three rows are the project's own.

| row | limit | tt, high gain | tt, low power | worst corner | source | run |
|---|---|---|---|---|---|---|
| s21_hg, s21_lp: S21 least, 3.1-7 GHz | >= 7 dB / >= 3 dB | 8.82 dB | 5.15 dB | 7.39 / 3.77 dB (ss_hot) | schematic | sp_hg, sp_lp |
| S21 at 5 GHz | (figure) | 9.18 dB | 5.50 dB | | schematic | sp_hg, sp_lp |
| flat_hg, flat_lp (stretch): S21 ripple | <= 1 dB | 0.67 dB | 0.43 dB | 0.97 / 0.84 dB (ss_hot) | schematic | sp_hg, sp_lp |
| nf_hg: NF most, 3.1-7 GHz | <= 5.5 dB | 4.32 dB | | 5.17 dB (ss_hot) | schematic | nf_hg |
| NF at 5 GHz | (figure) | 3.26 dB | | | schematic | nf_hg |
| s11_hg, s11_lp: S11 most | <= -8 dB | -19.3 dB | -20.9 dB | -14.4 / -14.5 dB (ff_cold) | schematic | sp_hg, sp_lp |
| s22_hg, s22_lp: S22 most | <= -8 dB | -19.4 dB | -18.4 dB | -15.0 / -14.1 dB (ff_cold) | schematic | sp_hg, sp_lp |
| k_hg, k_lp: Rollett K least, 0.1-20 GHz | > 1 | 4.06 | 8.06 | 3.34 / 6.42 (ff_cold) | schematic | sp_hg, sp_lp |
| power_hg: supply power with IREF | <= 26 mW (tt) | 12.7 mW | | | schematic | tran |
| rating: highest node | <= 1.65 V | 1.45 V | | 1.63 V (ff_cold, see below) | schematic | tran |
| main_tt, main: 5 GHz tone gain, transient | >= 7 dB | 9.09 dB | | 8.01 dB (ss_hot) | schematic | tran |
| main_lp: the same after MODE falls | >= 3 dB | | 5.49 dB | 4.63 dB (ss_hot) | schematic | tran |
| s21_hg_mc, s21_lp_mc: 12 mismatch samples | >= 7 dB / >= 3 dB | 8.52 dB least | 4.76 dB least | | schematic | sp_hg, sp_lp at tt |
| model_s21_hg, model_s21_lp, iip3_hg | | not built | | | | pending |
| power_lp (own): low-power supply power | <= 8.5 mW (tt) | | 7.77 mW | | schematic | tran |
| off_current (own): EN low, VDD plus IREF | <= 5 uA | 0.06 uA | | 0.56 uA (ff_hot) | schematic | tran |
| main_return (own): gain after EN off and on | >= 7 dB | 9.09 dB | | 8.02 dB (ss_hot) | schematic | tran |

![S-parameters at tt](docs/plots/sparams_tt.png)
![Noise figure at tt](docs/plots/nf_tt.png)

The curves at tt, schematic, from `make plots` (docs/plots/). The noise
figure is highest at the band's top, 4.32 dB at 7 GHz.

Bias at tt, from the same transient: each cell 3.47 mA in high gain, 2.10 mA
in low power; VDD - V(IREF) = 0.64 V; least CS Vds 0.17 V and least CG Vds
0.46 V during the -10 dBm tone. The highest voltage of the run is on the
choke model's inner node at the 1 ns power-up ramp (1.45 V at tt, 1.63 V at
ff_cold); the highest device node is the drain line, 1.56 V at ff_cold
(docs/failures.md).

The plan's own targets at tt were S21 >= 9 dB high gain (8.82 dB: missed,
see signoff/pending), >= 5 dB low power (met), NF <= 4.5 dB (met), S11 and
S22 <= -13 dB (met), K >= 1.2 (met), power <= 16 mW high gain and
<= 8.5 mW low power (met), no node above 1.6 V at tt (met).

## Commands

    make          # xschem netlists, then sp_hg sp_lp nf_hg tran at tt (signoff sim)
    make test     # what CI runs: tclsh tests/all.tcl, then signoff run on each configuration

`make blocks` runs the leaf cells' own design benches (benches/blocks/),
`make choke` the sweep of the choke's winding capacitance (docs/choke.md),
`make plots` the curves above (needs gnuplot).
`bash .ci/run` installs what is missing and runs `make test`; on a clean
clone on 8 cores, with an empty HOME, it took 188 s (the tcltest cases
about 1 s, signoff's spec check 180 s, the planted fault 5 s), well inside
the 30 minutes aimed at. Its log ends on signoff's verdict, after a line
with the time.

## Tools

- The IHP SG13G2 kit under PDK_ROOT (/opt/pdk): ngspice models, xschem
  symbols.
- ngspice (45, with the kit's OSDI models), xschem, tclsh 8.6 with tcltest.
- `signoff`, the sign-off command of this machine: the project needs it,
  and writes no check of its own in its place. Its last line is the
  verdict; only SIGNOFF PASS is signed off. Today it ends SIGNOFF OPEN:
  every failing item stands in signoff/pending with its reason.

## Where things are

| folder | what |
|---|---|
| xschem/ | the leaf cells, ankra_cell and ankra_bias, as xschem schematics with symbols |
| spice/ | the hand-written top level (ankra.spice) and the inductor model (ankra_ind.spice) |
| benches/ | the sign-off benches (sp_hg, sp_lp, nf_hg, tran) and, in blocks/, the leaf cells' design benches |
| scripts/ | the measurement scripts (S-parameters, noise figure, highest node) |
| tests/ | tcltest cases of the scripts, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the sign-off configuration, the copy of the locked limits, and the pending list |
| docs/ | design failures, the design review's findings with their runs, the choke condition, the plots |

Generated files (netlists, runs, raw files) go to build/ and are never
committed.
