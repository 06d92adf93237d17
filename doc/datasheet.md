# ANKRA datasheet

ANKRA is a 3.1 to 7 GHz distributed low-noise amplifier for the UWB
receiver of a body-area-network chip on IHP SG13G2. It takes RFIN from a
50 ohm source and drives RFOUT into 50 ohm and the next stage's 100 fF. A
mode pin trades gain for power: high gain gives at least 7 dB and low power
at least 3 dB across the band at every corner.

Three bandwidth-enhanced cascode cells of sg13_lv NMOS hang between an
artificial gate line and an artificial drain line. Each line section is
1.5 nH and 600 fF (50 ohm, cutoff 10.6 GHz), and the cells' input and
output capacitance is part of it, so the cells add their gain without
loading the band. An inductor L_C of 0.42 nH between each cell's
common-source drain and common-gate source flattens the cascode node
(Heydari, "Design and Analysis of a Performance-Optimized CMOS UWB
Distributed LNA", IEEE JSSC 2007, section III-A). The gate line is biased
through its termination R_G, and the drain line takes its DC current
through a 13 nH choke and ends in an AC-coupled back termination R_D. Both
terminations are 43 ohm of rppd, which holds its value over temperature.

A low-voltage cascode current mirror (ankra_bias) sets every cell's
current from a replica of two of the cell's CS units. It multiplies the
100 uA reference on long-L PMOS mirrors, and MODE switches part of that
current, so each cell runs 4.0 mA in high gain and 2.1 mA in low power. EN
low turns every cell off and pulls every bias node to a rail.

The two leaf cells, ankra_cell (three instances) and ankra_bias, are drawn
and extracted. The lines, inductors, terminations and DC blocks are in the
hand-written top level (spice/ankra.spice). Every inductor is a lumped
model with Q = 10 at 10 GHz and is not drawn. The integrating team draws
them to the values below.

## Pins

| pin | direction | description |
|---|---|---|
| RFIN | RF input | from a 50 ohm source, AC-coupled inside (C_IN 10 pF) |
| RFOUT | RF output | into 50 ohm with the next stage's 100 fF, AC-coupled inside (C_OUT 10 pF) |
| IREF | reference | 100 uA sunk from the chip's reference; the pin sits at one VGS, at least 0.47 V under VDD |
| EN | digital input | 1 on, 0 off; VDD logic, static |
| MODE | digital input | 1 high gain, 0 low power; VDD logic, static |
| VDD | supply | 1.08 to 1.32 V |
| VSS | ground | see "ground return" in the operating conditions |

## Operating conditions

| condition | value |
|---|---|
| supply VDD | 1.08 to 1.32 V |
| junction temperature | -20 to 85 C |
| reference current | 100 uA, from a PMOS mirror on VDD in every bench |
| source and load | 50 ohm; RFOUT also loaded by 100 fF |
| EN and MODE drive | VDD-level sources through 1 kohm, 100 ps edges, in every bench |
| RF input at RFIN | At most -10 dBm from 50 ohm, the stress tone of the transient bench. A few dB more takes the drain line over the 1.65 V rating at ff_cold in high gain. |
| ground return | VSS is the ground of the RF source and load, with no inductance shared between VSS and their ground return, in every bench. |
| line and cell inductors | 1.2 nH (ends), 1.5 nH (sections), 0.42 nH (L_C); R_S 1 ohm a nH and R_P 747 ohm a nH |
| choke | 13 nH, winding capacitance at most 160 fF (see "Choke") |

An inductance shared between VSS and the ground return of the source and
load lowers K, most in high gain on fast silicon when cold, and can make
the amplifier unstable. VSS must therefore join the RF ground by the
lowest-inductance path.

Corners of the sign-off: tt (1.2 V, 27 C), ss_hot (ss, 1.08 V, 85 C),
ss_cold (ss, 1.08 V, -20 C), ff_cold (ff, 1.32 V, -20 C), ff_hot (ff,
1.32 V, 85 C), with worst-case passives (wcs) on slow silicon and best-case
(bcs) on fast.

## Performance

Every figure is from the extracted core (both cells drawn, Magic's
capacitance extraction, each transistor's fingers joined back into its drawn
instances, strap resistances in series at the cell's ports). "Sign-off" is
the CI run of `signoff run signoff/ankra.toml` recorded in the README; the
mismatch columns are its 12 fixed seeds. Rows marked (stretch) gate
nothing.

High gain (MODE = 1):

| figure | limit | typical (tt) | worst corner | mismatch | source |
|---|---|---|---|---|---|
| S21, least over 3.1 to 7 GHz | >= 7 dB | 9.91 dB | 8.76 dB (ss_hot) | least 9.70 dB of 12 at tt; mean - 3 sigma 8.38 dB at ss_hot | sign-off, sp_hg |
| S21 at 5 GHz | | 10.03 dB | 8.93 dB (ss_hot) | | sign-off, sp_hg |
| flatness, most minus least (stretch) | <= 1 dB | 0.79 dB | 0.998 dB (ss_cold) | | sign-off, sp_hg |
| noise figure, most over the band | <= 5.5 dB | 3.99 dB | 4.72 dB (ss_hot) | not run | sign-off, nf_hg |
| noise figure at 5 GHz | | 2.97 dB | 3.68 dB (ss_hot) | not run | sign-off, nf_hg |
| S11, most over the band | <= -8 dB | -20.7 dB | -17.7 dB (ff_hot) | not run | sign-off, sp_hg |
| S22, most over the band | <= -8 dB | -20.2 dB | -16.4 dB (ss_cold) | not run | sign-off, sp_hg |
| Rollett K, least over 0.1 to 20 GHz | > 1 | 2.19 | 1.90 (ff_cold) | not run | sign-off, sp_hg |
| supply power, with IREF | <= 26 mW (tt) | 15.48 mW | 17.45 mW (ff_hot) | | sign-off, tran |
| cell current | | 3.95 mA | 3.80 to 4.05 mA | sigma/mean 2.84 % at tt | sign-off, tran and bias |
| IIP3 at 5 GHz (stretch) | >= -10 dBm | 4.36 dBm | 2.41 dBm (ss_cold) | not run | model, fitted at each corner (sign-off, model) |
| IIP3 at 5 GHz, two tones at -20 dBm | | 4.17 dBm | | not run | transistors, `make twotone` |
| input 1 dB compression at 5 GHz | | -4.26 dBm | -6.54 dBm (ss_cold) | not run | transistors, compression sweep of the model bench |
| model against transistors, S21 at 5 GHz | <= 0.5 dB | 0.005 dB | 0.023 dB (ss_hot) | not run | sign-off, model |

Low power (MODE = 0):

| figure | limit | typical (tt) | worst corner | mismatch | source |
|---|---|---|---|---|---|
| S21, least over 3.1 to 7 GHz | >= 3 dB | 5.28 dB | 4.01 dB (ss_hot) | least 4.91 dB of 12 at tt; mean - 3 sigma 3.32 dB at ss_hot | sign-off, sp_lp |
| S21 at 5 GHz | | 5.41 dB | 4.37 dB (ss_hot) | | sign-off, sp_lp |
| flatness (stretch) | <= 1 dB | 0.52 dB | 0.79 dB (ff_hot) | | sign-off, sp_lp |
| noise figure, most over the band | no row | 5.18 dB | 6.09 dB (ss, 1.08 V, 85 C) | not run | `make characterise`, nf_lp |
| noise figure at 5 GHz | | 4.13 dB | 5.02 dB (ss, 1.08 V, 85 C) | not run | `make characterise`, nf_lp |
| S11, most over the band | <= -8 dB | -20.2 dB | -17.1 dB (ff_hot) | not run | sign-off, sp_lp |
| S22, most over the band | <= -8 dB | -18.7 dB | -16.0 dB (ff_cold) | not run | sign-off, sp_lp |
| Rollett K, least | > 1 | 4.41 | 3.77 (ff_cold) | not run | sign-off, sp_lp |
| supply power, with IREF | <= 8.5 mW (tt, own row) | 8.32 mW | 9.41 mW (ff_hot) | | sign-off, tran |
| cell current | | 2.09 mA | 2.02 to 2.15 mA | | sign-off, tran |
| IIP3 at 5 GHz | | 4.55 dBm | | not run | model (sign-off, model) |
| IIP3 at 5 GHz, two tones at -20 dBm | | 4.66 dBm | | not run | transistors, `make twotone` |
| model against transistors, S21 at 5 GHz | <= 0.5 dB | 0.005 dB | 0.022 dB (ss_hot) | not run | sign-off, model |

Off (EN = 0): VDD current plus the reference current sunk at most 2.06 uA
(ff_hot), 0.21 uA at tt (sign-off, tran). Highest node over power-up, the
EN and MODE edges and a -10 dBm tone: 1.58 V (ff_hot), under the 1.65 V
rating (SG13G2 process specification, section 2.1); least node -0.13 V
(ss_cold).

No row holds the noise figure in low power, and it passes 5.5 dB at some
of the 27 characterisation points (slow silicon, hot). The high-gain
flatness passes 1 dB at three crossings at 1.32 V and -20 C (up to
1.08 dB, doc/crossings.md), and the CS sits 0.008 to 0.026 V under the
kit's instantaneous vdss at the trough of the -10 dBm tone at 1.08 V
(ss_hot, ss_cold), while every gain row holds there. signoff/pending lists
the open budgets with their recorded attempts.

## Curves

![S-parameters at tt](plots/sparams_tt.png)

![Noise figure at tt, high gain](plots/nf_tt.png)

S-parameters of both modes and the high-gain noise figure at tt, from
`make plots` on the extracted core.

![S21 over temperature](plots/s21_over_temperature.png)

![S21 over supply](plots/s21_over_supply.png)

![NF over temperature](plots/nf_over_temperature.png)

![NF over supply](plots/nf_over_supply.png)

S21 and noise figure of both modes over temperature (tt, 1.2 V) and over
supply (tt, 27 C), from `make characterise` on the extracted core. The
tables of all 27 points are in doc/characterisation.md.

## EN and MODE

| EN | MODE | state | each cell |
|---|---|---|---|
| 0 | x | off | under 1 uA; VG falls through 5 kohm into C_VG first, VCAS after it |
| 1 | 1 | high gain | 4.0 mA |
| 1 | 0 | low power | 2.1 mA |

| time | tt | range over the corners | source |
|---|---|---|---|
| wake-up, EN rising (5 GHz gain within 0.5 dB of its final value) | 746 ns | 576 to 1020 ns | sign-off, tran (whole amplifier, 5 GHz bursts every 50 ns) |
| wake-up, EN rising (one CS unit's gm within 0.5 dB of its final value) | 721 ns | 556 to 988 ns | sign-off, model bench (the cells on the bias block) |
| MODE falling (one CS unit's gm within 0.5 dB of its final value) | 330 ns | 266 to 413 ns | sign-off, model bench |
| off, EN falling from low power (one CS unit's gm 20 dB under its high-gain value) | 51 ns | 41 to 65 ns | sign-off, model bench |

From high gain, the whole amplifier's gain takes longer to fall 20 dB.

The wake-up is set by the bias block charging C_VG (20 pF) and, through
R_G, C_IN and the gate line's pads. The gain returns after EN falls and
rises again (own row main_return, least 8.99 dB at ss_hot).

## Linearity

The model's cubic term is fitted at each corner to a compression sweep of
the whole amplifier at 5 GHz (seven tones from -40 to -2 dBm, both
modes). The fit is complex, so it keeps the cascode's AM-PM, which makes
most of the third-order product: at -11 dBm the high-gain phase moves
1.5 degrees for a 0.11 dB gain drop (tt). In low power the gain first
expands (0.47 dB at -5 dBm) and then compresses. The two-tone run of the model
(tones at 5 GHz +- 5 MHz, -30 dBm each) gives IIP3, and a transistor
two-tone run at -20 dBm a tone (4.96 and 5.04 GHz) cross-checks it at tt:
4.36 against 4.17 dBm in high gain and 4.55 against 4.66 dBm in low power.

The sweep and the input 1 dB compression point go above the -10 dBm RF
input of the operating conditions. They describe the amplifier's
linearity and do not rate a stronger input.

## Choke

The choke between VDD and the drain line's back end (d0) must be 13 nH with
Q about 10 at 10 GHz (at least 250 ohm at 3.1 GHz, 0.17 V of DC drop at
12.8 mA), and its winding capacitance at most 160 fF. Up to that value
every row, the flatness stretch rows included, holds at every corner with
mismatch at 3 sigma on the extracted core. The binding rows alone hold up
to 340 fF, the largest value swept (`make choke`, doc/choke.md). The noise
figure and the transient were not run with a larger winding.

## Layout

| cell | size | area | drc, lvs | instances |
|---|---|---|---|---|
| ankra_cell | 100.8 x 42.8 um | 4311 um2 | clean (signoff/ankra_cell.toml) | 3 |
| ankra_bias | 142.3 x 158.1 um | 22491 um2 | clean (signoff/ankra_bias.toml) | 1 |

![ankra_cell](plots/ankra_cell_layout.png)

![ankra_bias](plots/ankra_bias_layout.png)

The drawn straps of each cell give 0.15 ohm of gate feed, 0.13 ohm of drain
strap and source return, and 0.15 ohm for each of XA and XB. The top level
carries them in series at the cell's ports. Pictures from
`make layout-plots`.

## Model

model/ankra.sv is a real-number SystemVerilog model for chip simulation.
It works on the complex envelope at one carrier. At each carrier it solves
the two lines as a nodal network (inner sections from their image impedance
and propagation, end sections and terminations as elements, the inductors
with their R_S and R_P) with the cells as two-port Y at their taps, for
high gain, low power and off. On the signal it applies a complex cubic
referred to the input, an input noise from the noise figure, and the
state that EN and MODE select after the times above.

These times are the model bench's rows of the EN and MODE table. t_off is
the off row, measured with EN falling from low power, and the model applies
it after EN falls from either mode. After EN falls from high gain the model
therefore reaches its off gain before the amplifier's gain has fallen
20 dB. t_mode is measured on MODE falling and serves both edges.

| port | type | description |
|---|---|---|
| rfin_re, rfin_im | input real | incident wave at RFIN, volts peak (power is abs^2 / 100 ohm) |
| carrier_hz | input real | carrier frequency |
| en, mode | input logic | as the pins; an unknown EN, or an unknown MODE with EN high, makes the outputs NaN |
| rfout_re, rfout_im | output real | RFOUT across its 50 ohm and 100 fF load, volts peak |

| parameter | default | description |
|---|---|---|
| PARAMS | ankra_model.txt | parameter file; `+ankra_params=FILE` on the simulator's command line overrides it |
| SEED | 1 | seed of the noise |
| NOISE_BW_HZ | 0 | noise bandwidth, normally the envelope's sample rate; 0 turns the noise off |

`make model-params` writes one parameter file a corner,
build/model/ankra_model_CORNER.txt, as the model bench fits it on the
extracted core. A bad file stops the simulation with a message that names
the file, the line and the parameter. The model starts settled in the state
that EN and MODE give at time zero.

Agreement with the transistors (sign-off, model bench): at 5 GHz
0.005 dB in high gain and 0.005 dB in low power at tt, at
most 0.023 dB over the five corners; over the band (3.1 to 7 GHz) at
most 0.28 dB (sign-off and `make characterise`, 27 points), because the
cell's values are taken at 5 GHz. The envelope sees the gain at its carrier only, with no dispersion across its
own bandwidth. The cubic holds up to -5 dBm at tt; above it the output keeps
its magnitude and phase.
