# The choke's winding capacitance

The drain line takes its DC current through a lumped choke, L_CH = 13 nH,
at least 250 ohm at 3.1 GHz so that the back termination sees it as a light
load. A choke that a user can build has a winding capacitance of tens of fF
or more (13 nH is about 1200 squares of TopMetal2), so the top level
carries an estimate of 40 fF across it, counted in the end shunt C at d0,
and the datasheet states the largest winding capacitance at which the rows
still hold.

## The sweep

`make choke`: a copy of the project in build/choke/ with CP set on the
choke's line, on the extracted core (both cells drawn, fingers joined),
sp_hg and sp_lp at the five corners without mismatch, then 12 mismatch
samples of each at ss_hot, judged as mean less three sigma (the project's
rows s21_hg_mc_ss and s21_lp_mc_ss). Run on the commit that adds the rppd
terminations and L_C = 0.42 nH, 8.4 minutes. Worst over the corners:

| CP | S21 least HG / LP (7 / 3 dB) | ss_hot, mean - 3 sigma HG / LP (7 / 3 dB) | S11 most | S22 most | K least | ripple HG / LP (1 dB, stretch) |
|---|---|---|---|---|---|---|
| 40 fF | 8.76 / 4.01 dB | 8.38 / 3.32 dB | -17.1 dB | -16.0 dB | 1.90 | 1.00 / 0.79 dB |
| 100 fF | 8.66 / 3.95 dB | 8.29 / 3.26 dB | -17.1 dB | -16.3 dB | 1.92 | 0.98 / 0.76 dB |
| 160 fF | 8.57 / 3.90 dB | 8.20 / 3.21 dB | -17.1 dB | -16.3 dB | 1.93 | 0.98 / 0.77 dB |
| 220 fF | 8.48 / 3.87 dB | 8.11 / 3.18 dB | -17.1 dB | -16.1 dB | 1.95 | **1.03** / 0.79 dB |
| 280 fF | 8.39 / 3.87 dB | 8.02 / 3.17 dB | -17.1 dB | -15.5 dB | 1.97 | **1.13** / 0.84 dB |
| 340 fF | 8.31 / 3.86 dB | 7.94 / 3.18 dB | -17.1 dB | -14.7 dB | 1.98 | **1.24** / 0.89 dB |

Every least S21 is at ss_hot. The binding rows hold at every swept value;
the tightest is S21 in low power at ss_hot with mismatch (3.17 dB at
280 fF). The high-gain flatness stretch row passes 1 dB from 220 fF.

## Condition for the datasheet

The choke between VDD and the drain line's back end: L = 13 nH (Q about 10
at 10 GHz, as the project's inductor model), and a winding capacitance of at
most 160 fF, the largest swept value up to which every row, the flatness
stretch rows included, holds at every corner with mismatch at 3 sigma. The
binding rows alone hold up to 340 fF, the largest value swept.

Not covered: the noise figure and the transient (the choke sits on the
drain line, away from the gate line; nf_hg and tran were not run with it).
