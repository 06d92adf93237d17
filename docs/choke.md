# The choke's winding capacitance

The drain line takes its DC current through a lumped choke, L_CH = 13 nH
(at least 250 ohm at 3.1 GHz: design review R5). A choke that a user can
build has a winding capacitance of tens of fF or more: 13 nH is about 1200
squares of TopMetal2, some 2 mm of wire. The architecture's first condition,
"no resonance below 20 GHz", would allow under 5 fF, which no such choke
meets. So the top level carries an estimate of the winding, CP = 40 fF
across the choke (spice/ankra.spice), counted in the end shunt C at d0, and
the condition for the datasheet is the largest winding capacitance at which
the rows still pass.

## The sweep

`make choke`: a copy of the project in build/choke/ with CP set on the
choke's line, sp_hg and sp_lp at all five corners (tt, ss_hot, ss_cold,
ff_cold, ff_hot), schematic, no mismatch. Worst over the corners:

| CP | S21 least, high gain (limit 7 dB) | S21 least, low power (3 dB) | S11 most (-8 dB) | S22 most (-8 dB) | K least (1) | runs |
|---|---|---|---|---|---|---|
| 40 fF | 7.39 dB (ss_hot) | 3.77 dB | -14.4 dB | -14.1 dB (sp_lp, ff_cold) | 3.34 | 10 |
| 100 fF | 7.31 dB (ss_hot) | 3.70 dB | -14.4 dB | -14.3 dB (sp_lp, ff_cold) | 3.37 | 10 |
| 160 fF | 7.23 dB (ss_hot) | 3.66 dB | -14.4 dB | -14.3 dB (sp_lp, ff_cold) | 3.39 | 10 |
| 220 fF | 7.15 dB (ss_hot) | 3.64 dB | -14.4 dB | -14.1 dB (sp_lp, ff_cold) | 3.39 | 10 |
| 280 fF | 7.06 dB (ss_hot) | 3.66 dB | -14.4 dB | -13.7 dB (sp_lp, ff_cold) | 3.39 | 10 |
| 340 fF | 6.98 dB (ss_hot) | 3.71 dB | -14.4 dB | -13.2 dB (sp_lp, ff_cold) | 3.38 | 10 |

The binding figure is S21 in high gain at ss_hot, which fails at 340 fF.

## Condition for the datasheet

The choke between VDD and the drain line's back end: L = 13 nH (Q about 10
at 10 GHz, as the project's inductor model), and a winding capacitance of at
most 280 fF: the largest value swept at which every S-parameter row passes
at every corner (0.06 dB of margin there). A self-resonance inside or below
the band is allowed: above it the choke looks like its capacitance at d0.
The architecture's "|Z| >= 250 ohm over the band" does not follow: above
about 130 fF the choke's |Z| falls below 250 ohm at 7 GHz (at 7 GHz, 13 nH
resonates with 40 fF; |Z| = 250 ohm needs 40 + 91 fF), and the rows still
pass; the swept capacitance is the condition.

Not covered by the sweep: the noise figure and the transient (the choke's
capacitance is on the drain line, away from the gate line, but nf_hg and
tran were not run with it), mismatch, and the extracted layout. The sweep is
to be run again once the cells are drawn.
