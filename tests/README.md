# tests

tcltest cases for ANKRA's own measurement scripts (scripts/, see
scripts/README.md). They test product code: what signoff itself checks is
not tested here.

## Running

    tclsh tests/all.tcl            # every tests/*.test, from the project root
    tclsh tests/all.tcl 'sparam*'  # only the files whose name matches

Needs `tclsh` 8.6 with tcltest 2.5 and `ngspice` on the PATH; no kit. A
missing ngspice fails the cases that run it, and the run exits 1.

all.tcl sources each `.test` file in a fresh child interpreter with tcltest
and the `ankra::` helpers (defined in all.tcl), prints each failure as
tcltest reports it (the case's body, and the result it got beside the one it
should have), then:

- `listed miss: NAME (FILE): REASON` for a failed case listed in
  tests/misses.txt, and `FAILED: NAME (FILE)` for one that is not;
- `listed miss now passes: NAME` for a listed case that passed;
- `ERROR: ...` for a file that failed to load or ran no case;
- `SKIPPED: ...` for skipped cases (none of these cases has a constraint);
- last, the plain line `N passed, N failed`, tcltest's totals over all files.

Exit status 1 if a case failed that tests/misses.txt does not list, a case
was skipped, a file failed to load or ran no case, no file matched, or
tests/misses.txt is missing; 0 otherwise.

Each ngspice run gets a fresh folder `build/tests/CASE/` (deleted and made
again), holding a link `spice` to the project's spice/ so that a deck
includes `spice/ankra_ind.spice` by its path from the project root. ngspice
runs in batch mode with `SPICE_USERINIT_DIR` set to the empty folder
`build/tests/.userinit`, so no user start-up file loads; every deck sets
`num_threads=1` itself. Runs are one at a time. A run that exits non-zero,
logs an error line, or leaves no output file fails its case. The scripts run
under the same `tclsh` with `SIGNOFF_DIR` and `SIGNOFF_TEMP` removed from
their environment unless the case sets them.

## Inputs

tests/cases/ holds what the project wrote itself: ngspice decks of ideal R,
L, C and sources (`*.sp`, each with its reason in its header comment),
hand-written data files (`*.dat`, `*.raw.txt`), netlists (`*.spice`) and
run folders (crossings_*/). The hand answers are in comments beside
each expected value in the `.test` files. The tolerances are far tighter
than a factor of 2, a swapped port, a sign or the wrong end of a band would
move a figure. Nothing is taken from elsewhere (tests/fixtures/ is not
used by these cases).

## Cases

### sparam.test: sparam.tcl on ngspice runs of two-ports (decks sp_*.sp)

| case | checks |
|---|---|
| sparam-pad6 | 6 dB T pad: S21 -6.0206 dB, S11 = S22 = 5e-7 (-126.02 dB, resistors typed to 6 digits), ripple 0, K = 2.125, \|D\| = 0.25 |
| sparam-tee-unequal | resistive T 25/100/75 ohm: S11 = 11/47, S22 = 19/47 (a swapped port shows), S21 = 16/47, \|D\| = 1/47, K = 3.375 |
| sparam-series-l | series 2 nH: S21 falls, so s21_min_db from 7 GHz and s21_max_db from 3.1 GHz; s11_max_db, s22_max_db from 7 GHz; s21_5g_db |
| sparam-series-c | series 1 pF: S21 rises, so s21_min_db from 3.1 GHz; s11_max_db, s22_max_db from 3.1 GHz; s21_5g_db |
| sparam-tee-rcr | T 25 ohm / shunt 10 pF / 150 ohm: K = 1 + 2 R1 R2 / X^2 least at 0.1 GHz, \|D\| largest at 0.1 GHz, S11 and S22 largest at 3.1 GHz |
| sparam-tee-rlr | T 25 ohm / shunt 1 nH / 150 ohm: K least and \|D\| largest at 20 GHz, S11 and S22 largest at 7 GHz |
| sparam-sweep-short | a sweep `sp dec 200 100Meg 20G` ends at 19.95 GHz, so K to 20 GHz is refused as not covered |
| sparam-bench-sweep | the bench's sweep to 20.2 GHz covers the K band: the 6 dB pad reads K = 2.125 |

A series element alone (L, C, or R + L) always gives K = 1 exactly, whatever
its value, so these cases take K from the two T networks, where K is finite,
above 1 and has a closed form.

### sparam_files.test: sparam.tcl on hand-written files (sp_*.dat)

| case | checks |
|---|---|
| sparam-file-good | constant S11 = 0.1, S21 = -0.5, S12 = 0.05, S22 = 0.2j: every figure, K = 19.0205 (S22 read as real would give 19.0405) |
| sparam-file-interp | two rows: band edges and -at interpolated on the complex values (a magnitude or nearest-point reading differs by over 1 dB) |
| sparam-file-signoff-dir | no FILE: reads $SIGNOFF_DIR/sp.dat |
| sparam-fail-no-input | no FILE, no SIGNOFF_DIR |
| sparam-fail-missing, -missing-in-signoff-dir | a missing file |
| sparam-fail-empty | an empty file |
| sparam-fail-header-only | a header without rows |
| sparam-fail-no-header, -wrong-header | no header line; S21 written before S11 |
| sparam-fail-truncated | the last row cut after 7 of 9 columns |
| sparam-fail-extra-column | rows of 10 columns |
| sparam-fail-garbled-word, -garbled-nan, -garbled-inf | a value with a letter O for a zero; nan; -inf |
| sparam-fail-falling, -repeated | 5 GHz before 3 GHz; 3 GHz twice |
| sparam-fail-band-not-covered, -kband-not-covered, -at-not-covered | a grid that does not reach the band, the K band or -at |
| sparam-fail-s12-zero | S12 = 0 inside the K band: K undefined |
| sparam-fail-s21-zero | S21 = 0 inside the band: no dB value |
| sparam-fail-band-reversed, -band-garbled, -unknown-option | bad options |

Each failure case asks for a non-zero exit, nothing on stdout, and one line
on stderr that names the file (or option) and the fault.

### nf.test: nf.tcl on ngspice .noise runs (decks nf_*.sp)

| case | checks |
|---|---|
| nf-pad6-quiet | matched 6 dB pad at 290 K, noiseless load: NF = 6.0206 dB to 0.001 dB |
| nf-pad6-noisy-load | the same pad with a noisy 50 ohm load: F = 8, 9.0309 dB |
| nf-pad6-quiet-27c | the quiet pad at 27 C: F = 1 + 3 T/T0, 6.1331 dB |
| nf-through-85c | source into a noiseless load at 85 C: 0 dB (T0 in place of T reads 0.92 dB) |
| nf-shunt-rc-rising | R + C branch: NF rises, nf_max_db from 7 GHz, nf_min_db from 3.1 GHz |
| nf-shunt-rl-falling | R + L branch: NF falls, nf_max_db from 3.1 GHz, nf_min_db from 7 GHz |
| nf-fail-wrong-rs, nf-fail-wrong-temp | -rs 100 on a 50 ohm run, -temp 125 on an 85 C run: F < 1 is refused |

### nf_files.test: nf.tcl on hand-written files (nf_*.dat)

| case | checks |
|---|---|
| nf-file-good | F = 1.5, 2, 2.5, 4, 4 at 1, 3, 5, 8, 10 GHz read at 290 K: edges interpolated (F = 2.025 at 3.1 GHz, 3.5 at 7 GHz), 5 GHz |
| nf-file-temp-85 | the same file read at 85 C: F' = 1 + F - T/T0 |
| nf-file-signoff-env | no FILE, no -temp: $SIGNOFF_DIR/nf.dat at $SIGNOFF_TEMP |
| nf-file-temp-option-first | -temp wins over SIGNOFF_TEMP |
| nf-file-rs-100 | the same file read with -rs 100: F/2 |
| nf-fail-no-temperature | neither -temp nor SIGNOFF_TEMP: no silent default |
| nf-fail-garbled-signoff-temp, -below-absolute-zero | a bad temperature |
| nf-fail-no-input, -missing, -empty, -header-only, -no-header | missing or empty input |
| nf-fail-truncated, -garbled-word, -garbled-nan, -negative | a damaged row |
| nf-fail-falling | 5 GHz before 3 GHz |
| nf-fail-band-not-covered, -at-not-covered | a grid that does not reach the band or -at |
| nf-fail-rs-zero | -rs 0 |

### inductor.test: the inductor model (deck ind_q.sp)

| case | checks |
|---|---|
| inductor-q | spice/ankra_ind.spice alone at 10 GHz for 0.5, 1.6 and 15 nH: Q = Im Z/Re Z = 10 +- 0.2, and Q, Im Z and Re Z against the hand values (Q = 9.99510) to 1e-4 |

### vmax.test: vmax.tcl on ngspice runs (decks vmax_*.sp, vmin_*.sp) and damaged raw files

| case | checks |
|---|---|
| vmax-order-a, vmax-order-b | highest node first, then last in the list (inside a subcircuit); a 13 A branch current does not count |
| vmin-order-a-every-node | every node: 1.5 V and -0.9 V on the bench node, at 1 and 2 ns |
| vmin-order-a-within | `-within x1 -pins pin`: 1.2 V and -0.6 V on x1.alpha, the first node of x1 in the list |
| vmin-order-b-within | `-within x1`: 1.1 V and -0.7 V on x1.zeta, the last in the list |
| vmin-order-b-pin | a pin at -0.8 V counts once named in `-pins` |
| vmin-device-unknowns | a device unknown (`#bs`, -0.4 V) and a saved parameter (`@...[vdss]`, 2.5 V) are no nodes |
| vmax-missing, -empty, -header-only, -garbled, -ascii, -truncated, -nan, -no-input | damaged or missing input |
| vmin-fail-pins-alone, -unknown-pin, -no-instance, vmax-fail-unknown-option | bad options |

### wake.test: wake.tcl on ngspice runs of ideal sources (decks wake_*.sp)

| case | checks |
|---|---|
| wake-rise | gain rising as 1 - 0.5 exp(-t/100 ns) after EN: 219.03 ns by hand, +-1 ns for the 25 ns burst spacing; an earlier EN fall would add 70 ns |
| wake-fall | gain falling as 1 + 0.5 exp(-t/100 ns): 213.26 ns; a signed error would read the band at once |
| wake-dip | in the band at once, out of it from 505 to 530 ns: 442.70 ns, the last exit counts |
| wake-signoff-dir | no FILE: reads $SIGNOFF_DIR/tran.raw |
| wake-fail-no-input, -missing, -no-envelope, -nan | missing input, a missing vector, a value that is not a number |
| wake-fail-no-edge, -en-low, -tone-off, -short-last-burst, -aliased | no EN edge, EN low at the end, no tone at the end, no window at the end, two points a cycle |
| wake-fail-cycles, -band, -option | bad options |

The fault cases write their raw files in build/tests/ (a 5 GHz tone at
5 ps a point, each with one fault).

### netcaps.test: netcaps.tcl on hand-written netlists (netcaps_*.spice)

| case | checks |
|---|---|
| netcaps-drawn | four capacitors taken (14.25 fF, a continuation line and upper-case nets among them), two left on layout-only nets (7 fF); the schematic's own capacitor kept once, the drawn devices not copied, the other cell copied |
| netcaps-schematic-given | the schematic as the extracted cell adds nothing |
| netcaps-fail-missing, -no-cell, -garbled, -ports, -no-ends, -arguments | missing or damaged input |

### nf_drawn.test: the command bench nf_hg_drawn outside signoff

| case | checks |
|---|---|
| nf-drawn-fail-outside-signoff | no SIGNOFF_DIR: refused |
| nf-drawn-fail-no-netlist | a missing $SIGNOFF_NETLIST: refused |

Its noise run needs the kit: signoff makes it at every corner.

### crossings.test: the crossings table from hand-written runs (crossings_runs/, crossings_empty/)

| case | checks |
|---|---|
| crossings-table | figures from a post log and from an ngspice log (meas and print lines, not other `=` lines), each with its rows, limit and signoff's verdict (one met, one missed) |
| crossings-table-missing-run | a crossing that did not run is listed |
| crossings-fail-no-figure, -no-runs | no figure at all, no runs folder |

### savelist.test: savelist.tcl on hand-written raw files (savelist_*.raw.txt) and one ngspice run

| case | checks |
|---|---|
| savelist-nodes | node voltages only: DEVICE#... unknowns and branch currents left out, -also vectors kept, the analysis last |
| savelist-ten-a-line | eleven nodes give save lines of ten and one |
| savelist-ngspice | inside ngspice (deck savelist_deck.sp) the transient keeps exactly the saved vectors |
| savelist-fail-missing, -binary, -garbled, -count, -no-node, -no-analysis, -no-dashes | refused, one line on stderr, no script written |

### merge.test: merge_fingers.tcl on hand-written netlists (merge_*.spice)

| case | checks |
|---|---|
| merge-join | six fingers dealt to two ng=3 instances, two of them written source first (areas swapped back: drain 6 pF, source 9 pF), a switch, two dummy fingers as one device, a capacitor and a resistor kept, a second cell with a flipped finger |
| merge-note | each cell says what wrote it |
| merge-fail-short, -garbled, -no-cell, -missing | a finger short of the schematic, a garbled number, a cell the schematic lacks, a missing file: refused, nothing written |

### model.test: the real-number model in Icarus (model_*_tb.sv, model_*.txt)

| case | checks |
|---|---|
| model-line-hand | the gate line alone, three lossy T-sections of 1.5 nH and 600 fF between 50 ohm ends (model_line.txt): S21 = -0.86890 - j0.17947 at 5 GHz, worked by hand in model_line_tb.sv |
| model-line-factor, model-line-loss | the same test fails with a section's C doubled, and with the inductors' series loss left out |
| model-states | model_states_tb.sv on model_tt.txt (the model bench's parameter file at tt, generated): the off level, off until t_wake after EN rises, high gain, low power after t_mode, a short MODE pulse void, off after t_off, wake straight into low power, NaN outputs while EN is unknown; the monitor fails on any unknown output while the inputs are known |
| model-states-unknown | the same bench on a copy of the model with tests/faults/model_unknown_lp.patch fails |
| model-noise | model_noise_tb.sv: 4000 samples at 1 GHz noise bandwidth give |S21|^2 2 R0 k T0 B (F - 1) within 10 %; the same seed repeats, another differs |
| model-params-none, -missing, -garbled, -word, -unknown, -twice | no parameter file, a parameter left out, a value with a unit, a value that is a word, a name the model does not know, a name given twice: each stops the run with a message naming the file, line and parameter |

### model_fit.test: the procedures of model_fit.tcl

| case | checks |
|---|---|
| fit-tone, fit-phasor, fit-tone-other, fit-tone-empty | a 0.3 V tone's amplitude and phase over whole cycles; a 2.5 GHz tone reads nothing at 5 GHz; an empty window fails |
| fit-cubic, -order, -expansion | a complex k3 of -2 - j4 and of 3 - j1 comes back, in either order of the points |
| fit-cubic-range, -limit, -return | tones past 0.2 dB stay out; the cubic's range ends at the first tone it misses by 0.5 dB; a gain that comes back into the window is not fitted there; the 1 dB point |
| fit-cubic-few, -compressed | too few tones fail |
| fit-dbm | 0.3162 V peak into 50 ohm is 0 dBm |
| fit-settle, -relapse, -never, fit-fall, -never, fit-edge | settling of an exponential sampled every 10 ns (580 ns), a dip after entering the band, a gain still moving at the window's end fails; 20 dB fall time; EN crossings |
| fit-cell | Y at 5 GHz into g_in, c_in, g_fb, c_fb, gm, tau, g_out, c_out |
| fit-table, -missing, -header, -garbled, -nan, -short, -empty, -falling, -no-ref, fit-run-empty | a wrdata table reads back; each fault of a table fails with its line; a run folder without the runs fails as a program |

### twotone.test: twotone.tcl on synthetic cubics

| case | checks |
|---|---|
| twotone-cubic, twotone-level | a cubic with IIP3 = +5 dBm read at -20 dBm tones, and the same read as -10 dBm tones gives 10 dB more |
| twotone-linear, twotone-missing | a linear output has no product; a folder without the runs fails |

### characterise.test: the tables of characterise.tcl (characterise_*)

| case | checks |
|---|---|
| characterise-table, -every-point, -header | figures, failed runs with their reasons and the worst per mode; every point keeps its row; the generated note and the run's record come first |
| characterise-fail-* | a garbled curve, a runs folder without its record or unfinished, no runs folder, -benches with -table, an unknown option |

### touchstone.test: touchstone.tcl (touchstone_*)

| case | checks |
|---|---|
| touchstone-good, -magnitude | rows go across in the bench's order under the option line; S21 of the first row reads back as 10.903462 dB |
| touchstone-fail-* | a missing input, a garbled value, a short row, S21 ahead of S11, one argument only |

## Listed misses

tests/misses.txt lists the cases that fail and stay in, one a line: the
case name, then its reason. Lines starting with `#` are comments. A listed
miss is printed as such and does not fail the run; it is never swapped for
a case that passes.

The list is empty: no case is a known miss.

## Planted faults (tests/faults/)

Each file is a patch that signoff's faults check applies to a copy of the
project (a [[fault]] entry in signoff/ankra.toml); its first lines say that
it is a deliberate test bug. None is ever applied to the product.

| patch | the slip | must fail |
|---|---|---|
| rg_to_vss.patch | the gate-line termination R_G returned to VSS instead of the gate bias net: the cells lose their bias | spec:s21_hg, at every corner |
| model_drain_slip.patch | cell 1's drain strap tied to d2 instead of d1 in spice/ankra.spice: S21 at 5 GHz falls about 1 dB while the model, built from the design, does not | spec:model_s21_hg |
| model_unknown_lp.patch | the model's low-power output made NaN | the self-checking bench in model.test (model-states-unknown), not signoff |
| ankra_cell_gate_link.patch | in layout/ankra_cell.tcl the loop that links each CS unit's gate bars to the G bus starts at the second unit: MCS1's gates float | lvs of signoff/ankra_cell.toml |
