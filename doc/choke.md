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
rows s21_hg_mc_ss and s21_lp_mc_ss). Run on the commit that adds this note,
7.4 minutes. Worst over the corners:

| CP | S21 least HG / LP (7 / 3 dB) | ss_hot, mean - 3 sigma HG / LP (7 / 3 dB) | S11 most | S22 most | K least |
|---|---|---|---|---|---|
| 40 fF | 8.39 / 3.79 dB | 8.02 / 3.11 dB | -13.6 dB | -12.7 dB | 1.83 |
| 100 fF | 8.32 / 3.73 dB | 7.95 / 3.04 dB | -13.6 dB | -12.7 dB | 1.85 |
| 160 fF | 8.24 / 3.69 dB | 7.87 / 3.003 dB | -13.5 dB | -12.6 dB | 1.86 |
| 220 fF | 8.15 / 3.68 dB | 7.78 / **2.988 dB** | -13.5 dB | -12.4 dB | 1.87 |
| 280 fF | 8.06 / 3.69 dB | 7.70 / 3.000 dB | -13.5 dB | -12.2 dB | 1.88 |
| 340 fF | 7.97 / 3.72 dB | 7.60 / 3.03 dB | -13.5 dB | -11.9 dB | 1.88 |

Every least S21 is at ss_hot, every S11, S22 and K at ff_cold. The binding
figure is S21 in low power at ss_hot with mismatch, which fails at 220 fF
and is not monotonic in CP (the choke's resonance moves through the band's
low edge, where the low-power S21 is least).

## Condition for the datasheet

The choke between VDD and the drain line's back end: L = 13 nH (Q about 10
at 10 GHz, as the project's inductor model), and a winding capacitance of at
most 160 fF, the largest swept value up to which every row holds at every
corner with mismatch at 3 sigma. The margin there is 0.003 dB, on the
low-power mismatch row. Without mismatch every row holds to 340 fF.

Not covered: the noise figure and the transient (the choke sits on the
drain line, away from the gate line; nf_hg and tran were not run with it).
