# scripts

The measurement scripts are plain Tcl (`tclsh`, no package beyond the
core). signoff runs sparam.tcl, nf.tcl, vmax.tcl and wake.tcl as a bench's
`post` command from the project root, with `SIGNOFF_DIR` (the run's folder,
where the deck's `wrdata` and raw files land) and `SIGNOFF_TEMP` (the
corner's temperature in Celsius) set. netcaps.tcl serves the command bench
nf_hg_drawn, and crossings.tcl is `make crossings`. Each prints its figures
as `name = number` lines on stdout (vmax.tcl adds a line naming each
extreme's node).

On any fault a script prints one line on stderr, `SCRIPT: WHERE: WHAT`
(WHERE is the file, or the option at fault), prints no figure, and exits 1.
It computes every figure before it prints the first, so a failing run never
leaves a partial set of figures. No fault is turned into a default, a zero
or a skipped point.

The tests are in tests/ (`tclsh tests/all.tcl`, see tests/README.md).

## sparam.tcl

    tclsh scripts/sparam.tcl ?-band {LO HI}? ?-kband {LO HI}? ?-at F? ?FILE?

Defaults: `-band {3.1e9 7e9}`, `-kband {1e8 2e10}`, `-at 5e9`, FILE
`$SIGNOFF_DIR/sp.dat`.

Reads the file that an S-parameter deck writes after `sp dec ...` with
`set wr_singlescale`, `set wr_vecnames`, `option numdgt=12` and
`wrdata sp.dat s_1_1 s_2_1 s_1_2 s_2_2`: the header line
`frequency s_1_1 s_1_1 s_2_1 s_2_1 s_1_2 s_1_2 s_2_2 s_2_2` (tokens compared
exactly, so a deck that writes the vectors in another order fails), then rows
`f re11 im11 re21 im21 re12 im12 re22 im22`. Blank lines are ignored.

Prints:

| figure | meaning |
|---|---|
| s21_min_db, s21_max_db | least and largest 20 log10 \|S21\| over -band |
| s21_ripple_db | s21_max_db - s21_min_db |
| s11_max_db, s22_max_db | largest 20 log10 \|S11\|, \|S22\| over -band |
| k_min | least Rollett K = (1 - \|S11\|^2 - \|S22\|^2 + \|D\|^2) / (2 \|S12 S21\|), D = S11 S22 - S12 S21, over -kband |
| delta_max | largest \|D\| over -kband |
| s21_5g_db | 20 log10 \|S21\| at -at |

A band's points are its two edges and every grid point strictly inside it.
Between grid points the real and imaginary parts of each S-parameter are
interpolated linearly in frequency. The grid must cover each band and -at; a
band edge may lie outside the grid by 1e-9 of its value (the rounding of a
13-digit number) and no more.

Fails on: no FILE with SIGNOFF_DIR unset; a missing, unreadable or empty
file; no header line, or a different one; a header without rows; a row with
too few (truncated) or too many columns; a value that is not a decimal number
(`garbled value`) or is nan or inf (`not finite`); a frequency that is not
positive or not above the one before (`frequencies not rising`); a band or
-at that the grid does not cover; S12*S21 = 0 at a point of -kband (K
undefined); an S-parameter of exactly 0 where its dB is needed; a -band or
-kband that is not two numbers with 0 < LO < HI; an unknown argument.

Note that `sp dec 200 100Meg 20G` puts its last point at
1e8 * 10^(460/200) = 19.95 GHz, so the default K band (to 20 GHz) is not
covered and the script refuses it (case sparam-sweep-short). The bench
sweeps to 20.2 GHz, whose last point is 20.18 GHz (case sparam-bench-sweep).

## nf.tcl

    tclsh scripts/nf.tcl ?-band {LO HI}? ?-at F? ?-rs OHM? ?-temp CELSIUS? ?FILE?

Defaults: `-band {3.1e9 7e9}`, `-at 5e9`, `-rs 50`, FILE
`$SIGNOFF_DIR/nf.dat`, temperature `$SIGNOFF_TEMP`. With neither -temp nor
SIGNOFF_TEMP it fails: the temperature has no default.

Reads the file that a noise deck writes after `noise v(out) vsrc dec ...`
(vsrc in series with the source resistor), `setplot noise1`,
`set wr_singlescale`, `set wr_vecnames` and
`wrdata nf.dat inoise_spectrum onoise_spectrum`: the header line
`frequency inoise_spectrum onoise_spectrum`, then rows `f inoise onoise` in
V/sqrt(Hz), inoise referred to the source EMF.

Noise figure, IEEE, with the source at T0 = 290 K:

    F = 1 + (inoise^2 - 4 k T Rs) / (4 k T0 Rs)

T the simulation temperature in kelvin (CELSIUS + 273.15), Rs the -rs
value, k = 1.380649e-23 J/K. The deck's source resistor makes 4kT Rs at T;
the formula removes it and puts the IEEE source's 4kT0 Rs in its place. The
deck must make the load and fixture resistors noiseless (`noisy=0`), or
their noise is booked as the amplifier's.

Prints nf_max_db and nf_min_db (10 log10 F, largest and least over -band:
both edges and every grid point inside) and nf_5g_db (at -at). Between grid
points inoise^2, and so F, is interpolated linearly in frequency.

Fails on the same file faults as sparam.tcl (missing, empty, no or wrong
header, header without rows, truncated or over-long row, garbled, nan or inf
value, frequencies not rising, band or -at not covered), and on: a negative
noise density; no temperature; a temperature that is not a number or is below
absolute zero; -rs not positive; and F below 1 - 1e-4 at any point. No
passive network with its source at T can read F < 1, so such a figure means
that -rs or -temp does not match the deck; the script says so.

## vmax.tcl

    tclsh scripts/vmax.tcl ?-within INSTANCE? ?-pins {NODE ...}? ?FILE?

Reads the binary raw file of a transient (FILE, default
`$SIGNOFF_DIR/tran.raw`) and prints `vmax_v` and `vmin_v`, the highest and
the least value of any node voltage at any time point, then one line each
naming the node and the time (`vmax at node v(xdut.xlch.mid), 1.6e-09 s`).

Every vector that ngspice types as a voltage counts, with two exceptions:

- the unknowns inside a compiled (OSDI) device, named `DEVICE#...`. With the
  kit's RF transistor model several of them are no node voltage: a lone
  sg13_lv_nmos with rfmode=1, source and body at 0 V, reads #bs = -0.22 V
  at rest, a hundred times one of its NQS states, and #di reads 0 V on a
  drain at 0.3 V;
- saved device parameters (`@n.x1.nsg13_lv_nmos[vdss]`).

With `-within INSTANCE` only the nodes of that instance (`xdut.*`) and the
top-level nodes listed in `-pins` count. The tran bench reads the IP and
its DC pins (`-within xdut -pins {iref_ip en mode vdd_ip}`): the bench's
own nodes are left out, because the generator's EMF itself swings to
-0.2 V under the -10 dBm tone and the reference mirror's node starts at
-0.85 V before VDD is up, and so are RFIN and RFOUT, which swing about 0 V
behind the IP's DC blocks (RFOUT to -0.31 V at tt under the -10 dBm tone).

Fails on: a missing or empty file, a header it cannot read, an ASCII or
complex raw file, no voltage vector, a data part cut short or longer than
the header says, a value that is not a finite number, `-pins` without
`-within`, an instance with no node, a pin that is not in the file, and an
unknown option. Cases: tests/vmax.test.

## wake.tcl

    tclsh scripts/wake.tcl ?-freq HZ? ?-cycles N? ?-settle S? ?-band DB? ?FILE?

Prints `t_wake_ns`, the time from the last rising edge of EN to the
moment the 5 GHz gain comes within `-band` (0.5 dB) of its final value for
good. It reads `v(rfout)`, `v(emf)` (the source EMF), `v(env)` (the tone's
envelope), `v(en)` and `v(vdd)` from the raw file (FILE, default
`$SIGNOFF_DIR/tran.raw`).

- The EN edge is the last upward crossing of v(en) through half of v(vdd),
  interpolated between points; EN must still be high at the end.
- The tone is steady where v(env) holds the level it has at the end of the
  run. In each steady stretch, windows of `-cycles` (10) whole cycles of
  `-freq` (5 GHz) start on the source's cycle grid at least `-settle` (1 ns)
  after the stretch begins and slide by one cycle. The gain of a window is
  20 log10 of the output's Fourier amplitude over half the EMF's, each
  integrated by trapezoids over the points with both ends interpolated.
- The final value is the last window's gain, which must lie in the last
  stretch. Of the windows that end after the EN edge, the last one outside
  the band and the next one are taken by their centres, and the crossing
  of the band is interpolated linearly between them.

The tran bench samples the wake-up with short bursts of tone (50 ns apart),
so the figure is interpolated over up to 50 ns; with a continuous tone the
windows are one cycle apart.

Fails on the raw file faults of vmax.tcl, and on: a vector missing; no
rising edge of EN, or EN low at the end; the tone off at the end; no window
in the last steady stretch; a window with fewer than 8 time points a cycle
(the solver stepped over the tone); bad options. Cases: tests/wake.test.

## rawfile.tcl

Not run on its own: vmax.tcl and wake.tcl source it to read the header of a
binary raw file, its points one by one or chosen columns whole, and to
fail with one line as the other scripts do.

## netcaps.tcl

    tclsh scripts/netcaps.tcl -cell NAME SCHEMATIC EXTRACTED OUT

Writes OUT: every subcircuit of EXTRACTED but NAME, then NAME as SCHEMATIC
has it with the capacitors of EXTRACTED's NAME added. A capacitor is taken
when both its nets are nets of the schematic cell (its ports and every node
its elements touch) or ground (`0`); one that touches a net found only in
the layout is left out and counted. Nets compare without regard to case.
When EXTRACTED's NAME is the schematic itself, nothing is added. Prints
`caps_taken`, `caps_left`, `c_taken_ff` and `c_left_ff`.

Fails on: a missing file, no subcircuit NAME or one without `.ends`, ports
in another order than the schematic's, a capacitor line too short or with a
value that is not a number. Cases: tests/netcaps.test. The command bench
nf_hg_drawn (benches/nf_drawn.tcl) runs it.

## crossings.tcl

    tclsh scripts/crossings.tcl ?-table RUNS OUT?

`make crossings`. It copies the block decks benches/blocks/ankra_bias_op.sp
and ankra_cell_op.sp into build/crossings/decks/ without their own corner
lines (the cell deck's drain supply becomes VDD less 0.15 V), runs
`signoff sim benches/crossings.toml` once a crossing for the block decks,
sp_hg, sp_lp and nf_hg, and once for tran at three crossings, two ngspice
runs at a time, and writes build/crossings/table.md and table.csv: every
figure of every run, with the rows that hold that figure, their limits and
signoff's verdict at that crossing. A copy rule that no longer matches its
deck stops the target, so a copy never runs at the deck's own corner. A
failed run is listed in the table and makes the target exit 1.

`-table RUNS OUT` makes the table again from runs already made. Cases:
tests/crossings.test.

## wrdata.tcl

Not run on its own: sparam.tcl and nf.tcl source it for what they share
(failing with one line, reading numbers, bands and options, reading a
wrdata table with its header, and linear interpolation in frequency with
the band's edges). Its faults are the scripts' faults above, and the same
tcltest cases cover it through them.

## savelist.tcl

    tclsh scripts/savelist.tcl NAMES.raw OUT.cmd ?-also VECTOR ...? -- ANALYSIS ...

Run by the tran bench from inside ngspice (`shell`), after an operating
point written as an ASCII raw file with every vector. Writes OUT.cmd, an
`*ng_script` that saves every node voltage of that list (the compiled
models' DEVICE#... unknowns and the branch currents left out), each -also
vector, and then runs ANALYSIS; the bench `source`s it. A save list only
holds in an analysis that the same script runs. Fails, writing nothing, on
a missing, binary or garbled raw file, a count that disagrees with the list,
no node voltage, or no analysis.

## merge_fingers.tcl

    tclsh scripts/merge_fingers.tcl EXTRACTED.spice SCHEMATIC.spice OUT.spice

Run by `make layout` on each cell: Magic's extraction (`signoff extract`)
has one transistor a finger; this joins each set of parallel fingers back
into the schematic's instances with those nets and sizes (ng fingers each,
drain and source areas and perimeters summed in the schematic's
orientation), keeps every other line, and writes OUT.spice, which
signoff/ankra.toml names as each cell's extracted netlist. Fails, writing
nothing, when a schematic instance's fingers are not all in the layout, on a
garbled number, or on a cell that the schematic lacks.

## extblock.py, layout_png.py

Run with `$PYTHON_EXE` (KLayout's module). extblock.py adds the EXTBlock
(111/0) rectangle that Magic leaves off each rppd body to a GDS file, in
place, after `make layout` writes it. layout_png.py draws a GDS file with
the kit's layer colours into a PNG (`make layout-plots`).

## model_fit.tcl

    tclsh scripts/model_fit.tcl RUN_DIR PARAMS_FILE

The model bench (benches/model.tcl) calls it on its run folder. It reads
the cell's Y at the taps in three states (y_gate_*.dat, y_drain_*.dat), the
kit passives (passives.dat), the noise runs (nf_hg.dat, nf_lp.dat, through
nf.tcl), the compression tones (tone_MODE_DBM.dat) and the timing run
(wake.dat), and writes the model's parameter file. It prints the cubic's
IIP3 and range and the 1 dB point. The procedures can be sourced without
running the program. Cases: tests/model_fit.test.

## twotone.tcl

    tclsh scripts/twotone.tcl ?-dbm P? ?DIR?

`make twotone`'s post script: IIP3 of each mode from the tones at 4.96 and
5.04 GHz and their third-order products, over whole cycles of both.
Cases: tests/twotone.test.

## characterise.tcl, touchstone.tcl

    tclsh scripts/characterise.tcl ?-benches LIST? ?-table RUNS? ?-out DIR? ?-nopng?
    tclsh scripts/touchstone.tcl SP_DAT OUT.s2p

`make characterise` and `make touchstone`. characterise.tcl runs the 27
points of benches/characterise.toml, two at a time, and writes the tables
(a failed run stays in its row with its reason) and the curves.
touchstone.tcl turns an sp.dat into a Touchstone v1 file (# Hz S RI R 50).
Cases: tests/characterise.test, tests/touchstone.test.
