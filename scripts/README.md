# scripts

Measurement scripts of ANKRA. Each is plain Tcl (`tclsh`, no package
beyond the core) and is run by signoff as a bench's `post` command from the
project root, with `SIGNOFF_DIR` (the run's folder, where the deck's
`wrdata` files land) and `SIGNOFF_TEMP` (the corner's temperature, Celsius)
set. Each prints its figures as `name = number` lines on stdout, one a line,
and nothing else. The benches and the names of the locked rows are in the
ANKRA architecture, "Benches: the names that the locked rows use".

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

Note: `sp dec 200 100Meg 20G` puts its last point at
1e8 * 10^(460/200) = 19.95 GHz, so the default K band (to 20 GHz) is not
covered and the script refuses it (case sparam-bench-sweep-short). A deck
that needs K to 20 GHz sweeps past it, e.g. to 21 GHz (last point 20.9 GHz).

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

Noise figure, IEEE, with the source at T0 = 290 K (ANKRA architecture,
"Benches: the names that the locked rows use"):

    F = 1 + (inoise^2 - 4 k T Rs) / (4 k T0 Rs)

T the simulation temperature in kelvin (CELSIUS + 273.15), Rs the -rs
value, k = 1.380649e-23 J/K. The deck's source resistor makes 4kT Rs at T;
the formula removes it and puts the IEEE source's 4kT0 Rs in its place. The
deck must make the load and fixture resistors noiseless (`noisy=0`), or
their noise is booked as the amplifier's (ANKRA design review of the plan,
R6).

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

The tran bench's highest-node figure, `vmax_v`, from the binary raw file
`$SIGNOFF_DIR/tran.raw`. What it reads, prints and refuses is in the header
of scripts/vmax.tcl; its cases are tests/vmax.test.

## wrdata.tcl

Not run on its own: sparam.tcl and nf.tcl source it for what they share
(failing with one line, reading numbers, bands and options, reading a
wrdata table with its header, and linear interpolation in frequency with
the band's edges). Its faults are the scripts' faults above, and the same
tcltest cases cover it through them.
