# ANKRA design note

ANKRA is a distributed amplifier. Three bandwidth-enhanced cascode cells of
sg13_lv NMOS hang between an artificial gate line and an artificial drain
line, each line built from lumped inductors and the cells' own capacitance.
The gate line is biased through its termination, and the drain line takes
its DC current through a choke. The top level is written by hand
(spice/ankra.spice), and the two leaf cells are drawn.

```
  VDD --L_CH-- d0 --0.8L_D-- d1 --L_D-- d2 --L_D-- d3 --0.8L_D-- d4 --C_OUT-- RFOUT
               |             |          |          |
       R_D--C_D              xcell1     xcell2     xcell3   (CS--L_C--CG, CG gate at VCAS)
                             |          |          |
  RFIN --C_IN-- g0 --0.8L_G-- g1 --L_G-- g2 --L_G-- g3 --0.8L_G-- g4 --R_G-- vg (C_VG)
  IREF, EN, MODE --> xbias --> vg, vcas
```

Every bench includes spice/ankra_ind.spice and spice/ankra.spice. signoff
supplies the leaf cells, ankra_cell and ankra_bias, as their extracted and
finger-joined netlists (or as the xschem netlists with `--schematic`).

## Lines

Both lines use 1.5 nH and 600 fF a section, which gives 50 ohm and a cutoff
of 10.6 GHz. The 600 fF of a section counts the extracted cell at G or D,
the junction wiring and a cap_cmim pad. The split for each node is written
beside its pad in the netlist, so that a new extraction only moves the pad.

The line ends are m-derived half-sections (m = 0.6), 1.2 nH into 180 fF. With
constant-k ends this close to cutoff the image impedance at 7 GHz falls to
about 36 ohm and S11 and S22 come near -9 dB. The end shunt C counts the
DC-block plates and, at d4, the next stage's 100 fF behind C_OUT.

The terminations R_G and R_D are rppd, 43 ohm (w=10u l=1.39u). rppd is
flat over temperature (164.3 and 163.8 ohm for a 2u/1u part at -20 and
85 C), where rsil moves +0.33 %/K, from 37 to 67 ohm over the corners. With
rsil the lines were mismatched at both ends of the temperature range: the
least low-power S21 at ss_hot was 3.79 dB and the ripple 1.17 and 1.19 dB
at ff_cold. With rppd they are 4.01 dB and at most 1.0 dB, and S11 and S22
stay under -16 dB. R_G also carries the gate bias from VG, with C_VG as its
AC ground. R_D is AC-coupled by C_D because the drain line carries the
cells' DC current.

The choke is 13 nH. A choke sized for a small DC drop (5.7 nH at 60 mV) is
only 111 ohm at 3.1 GHz beside the 50 ohm back termination, which gives
S22 of -9 to -7 dB at ss_hot and about 1 dB of low-band ripple. Its
winding capacitance is carried as a 40 fF estimate, and the bound a user
must meet is derived in the note "The choke's winding capacitance".

## Cell

Each cell is a CS and a CG array of ten units each (sg13_lv_nmos, w=25u
l=0.13u ng=5, rfmode=1), with L_C between the CS drain (XA) and the CG
source (XB) in the top level. The lossless gain is about N gm Z0/2, so
40 mS a cell gives 9.5 dB, and the lines and inductors take about 1.1 dB of
it at 3.1 GHz. We run 4.0 mA a cell in high gain and 2.1 mA in low power.

The arrays are ten repeated instances because the kit gives every
instance its whole rfmode gate resistance (46.2 ohm for an ng=5 unit). Ten
units make 4.6 ohm a cell, where a single device would add about 1.1 to the
noise factor. Repeated instances also draw their mismatch apart, which m=
would not.

The CG gates reach VCAS through their own RCAS (rppd, 494 ohm) into a local
CCAS (cap_rfcmim, 1.49 pF). A shared VCAS net, with its wire inductance
and 1 pF bypasses, would resonate near 11 GHz and couple the three cells
through the CG's Cgd. CCAS self-resonates at 28.9 GHz, above the 20 GHz range of
the stability rows.

Figures from benches/blocks/ankra_cell_ac.sp on the schematic cell (tt
matches a run of the deck as it is now; ss_hot is a copy of the deck at ss,
wcs passives, 85 C, D at 0.93 V):

| figure, high gain / low power | tt | ss_hot |
|---|---|---|
| current (mA) | 4.00 / 2.10 | 4.00 / 2.10 |
| gm CS (mS) | 45.5 / 29.3 | 42.7 / 27.7 |
| gm CG (mS) | 43.5 / 27.8 | 41.5 / 26.7 |
| C_in at G, 5 GHz (fF) | 451 / 414 | 424 / 390 |
| C_out at D (fF) | 189 / 179 | 193 / 184 |
| C_i,cg, C_o,cs (fF) | 146, 331 / 161, 274 | 152, 319 / 165, 267 |
| L_C max-flat (nH) | 0.36 / 0.79 | 0.39 / 0.86 |
| L_C tuned, per mode (nH) | 0.40 / 0.60 | 0.40 / 0.65 |

C_in at G is read with D into 25 ohm, so it holds the Miller part, and
C_o,cs is read with G from 25 ohm. Capacitances are read at 5 GHz because
below about 2 GHz RCAS into CCAS still lets the CG gates move. The CG gates
follow their source by 16 / 13 % at 3.1 GHz and 8 / 7 % at 20 GHz.

### L_C

L_C comes from the maximally flat condition of "Design and Analysis of a
Performance-Optimized CMOS UWB Distributed LNA" (Heydari, IEEE JSSC 2007,
section III-A, eq. (3)):

    L_C = sqrt(2) (C_i,cg + C_o,cs) / g_m,cg^2

It is then tuned for the flattest v(D)/v(G) with D into 25 ohm. On the cell
alone one value for both modes is 0.40 nH at tt. High gain then peaks
0.15 dB with its -1 dB point at 17.6 GHz, and low power is 0.58 dB down at
7 GHz.

On the amplifier the extracted cell's max-flat values are 0.39 nH in high
gain and 0.94 nH in low power. Swept on the lines over the corners, high
gain wants 0.35 to 0.45 nH and low power 0.55 nH or more, so one value
cannot flatten both. With the rppd terminations we keep 0.42 nH: the
ripple is at most 0.998 dB in high gain (ss_cold) and 0.79 dB in low power,
and the least low-power S21 at ss_hot 4.01 dB. 0.40 nH flattens further
(0.93 dB) but gives 3.94 dB there.

### Headroom

benches/blocks/ankra_cell_op.sp holds the cell at 4.0 mA at ss, -20 C, with
the drain at 0.93 V (1.08 V less the choke drop) and VCAS set to
VGS(CG) + Vdsat(CS) + 0.1 V:

| node | figure |
|---|---|
| VCAS | 0.923 V, 23 mV over the 0.9 V that the bias block's PMOS source wants under 1.08 V |
| CS Vds | 0.265 V = Vdsat 0.165 V + 0.1 V |
| CG Vds | 0.664 V = Vdsat 0.154 V + 0.3 V + 0.21 V |

The same rule asks 0.899 / 0.817 V at ss_hot. The bias block sets VCAS
from its own leg, 1.000 V at ss, -20 C, so the CS sits higher than this
guide. Under the -10 dBm tone at 1.08 V the CS still dips under the kit's
instantaneous vdss at ss (an open item).

## Bias block

ankra_bias is a low-voltage cascode mirror with no feedback amplifier. A
stacked cascode does not fit under 1.08 V (IREF would sit near 1.45 V at
ss, -20 C), so IREF sits on one diode, at one VGS, and VCAS comes from a
leg of its own.

- IREF enters Mref, a self-cascode composite whose lower device has
  120 um2 for matching. The pin sits at 0.50 V at tt and 0.58 V at ss,
  -20 C. The turnaround Mturn copies the current into the PMOS multiplier.
- The multiplier is made of 20u/1u units with 10 um fingers, since
  sg13_lv_pmos loses current at finger widths above about 15 um. Six units
  form the input, 22 feed the replica in both modes and 20 more in high
  gain, so 22 and 42 units set 2.1 and 4.0 mA a cell. Two more units feed
  the VCAS leg.
- MODE turns the high-gain units' cascode off instead of widening the
  replica, so low power pays only for its own current.
- The replica is two CS and two CG units of the cell, drawn as the cell's
  units are, and the cells mirror it 10 to 2. A level shift (Rls, 13 kohm
  at 10.9 uA) holds the replica's CG drain 0.14 V above VG so the replica
  CG stays saturated at ff, 85 C. Cls bypasses Rls above 10 MHz for the
  diode loop, and Mclamp carries C_VG's charge at start-up.
- VG leaves through Rvg (5 kohm) into C_VG, 116 ns at tt. VCAS comes from
  38 uA through Rx and Rx2 on a CG replica diode, which puts the cells' XA
  at 0.41 V. MODE shorts Rx2, and VCAS falls 0.09 V with the current.
- With EN low every node goes to a rail. Rvcas (40 kohm) into the cells'
  4.5 pF makes VCAS fall after VG.

The operating point of each device is noted on the schematic. Figures from
the block decks on the schematic, at the lock's five corners (the tt
column matches a run of the decks as they are now):

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| i_cell_hg_ma | 3.995 | 3.865 | 3.866 | 4.065 | 4.103 |
| i_cell_lp_ma | 2.096 | 2.028 | 2.018 | 2.132 | 2.166 |
| v_iref_v, v_iref_margin_v | 0.503, 0.697 | 0.572, 0.509 | 0.606, 0.474 | 0.455, 0.865 | 0.470, 0.850 |
| vcas_v, vcas_lp_v | 1.011, 0.925 | 0.975, 0.938 | 1.000, 0.970 | 0.966, 0.877 | 0.922, 0.831 |
| cs_vsat_hg_v, cg_vsat_hg_v | 0.237, 0.458 | 0.171, 0.391 | 0.173, 0.439 | 0.236, 0.594 | 0.222, 0.555 |
| cs_vsat_lp_v, cg_vsat_lp_v | 0.236, 0.579 | 0.216, 0.464 | 0.219, 0.516 | 0.230, 0.723 | 0.220, 0.675 |
| rep_vsat_hg_v, rep_vsat_lp_v | 0.128, 0.132 | 0.212, 0.164 | 0.311, 0.270 | 0.107, 0.120 | 0.014, 0.014 |
| i_bias_ua, i_bias_lp_ua | 1051, 672 | 1019, 653 | 1023, 656 | 1067, 682 | 1064, 680 |
| p_hg_mw, p_lp_mw | 15.64, 8.35 | 13.62, 7.28 | 13.63, 7.25 | 17.51, 9.34 | 17.65, 9.47 |
| t_up_ns, t_on_ns | 688, 699 | 875, 884 | 929, 936 | 555, 567 | 529, 539 |
| tau_vg_ns, t_vcas_after_vg_ns | 115, 66 | 145, 75 | 139, 76 | 92, 55 | 97, 53 |
| i_off_ua, i_cell_off_ua | 0.130, 0.001 | 0.263, 0.002 | 0.003, 0.001 | 0.076, 0.001 | 1.558, 0.146 |
| vmax_v | 1.237 | 1.128 | 1.144 | 1.356 | 1.346 |
| vmin_fall_v, vmin_rise_v | -0.074, -0.033 | -0.044, -0.039 | -0.130, -0.045 | -0.090, -0.034 | -0.024, -0.022 |
| vmin_mode_v | -0.025 | -0.008 | -0.028 | -0.037 | -0.026 |
| off_rail_mv | 6.8 | 20.1 | 25.7 | 2.4 | 54.9 |
| peak_nrep_hg_db, re_min_nrep_hg_ohm | 9.9, 0.27 | 9.7, 0.20 | 9.8, 0.18 | 9.9, 0.30 | 9.1, 0.29 |

The diode loop at nrep peaks about 9 to 10 dB between 1 and 10 MHz, where
Rls works against Rvg into C_VG before Cls bypasses it. Its phase stays
within 31 degrees and its real part positive, and above 100 MHz it falls
to capacitive with no resonance.

## Extraction

Magic extracts capacitance only, and one device a finger. The kit gives
every device instance its whole gate resistance and, under three fingers,
an extra charge term, so a netlist of single fingers has about a third of
the drawn RF gate resistance, 77 fF more at G and five times the unknowns
of the schematic. scripts/merge_fingers.tcl therefore joins each set of
parallel fingers back into the schematic's instances, and signoff simulates
that netlist.

The straps' resistance is not extracted. layout/ankra_cell.tcl states the
squares and cuts of each strap beside the drawing, and spice/ankra.spice
carries the sums in series at each cell's ports. On the extracted cell the
block bench reads C_in at G 492 / 449 fF and C_out at D 208 / 208 fF (high
gain / low power, tt, `signoff sim signoff/ankra_cell.toml block --corner
tt`), against 451 / 414 and 189 / 179 fF on the schematic.

## Inductor model

ankra_ind is L in series with R_S = 1 ohm a nH (TopMetal2 at 11 mohm/sq,
about 90 squares a nH), with R_P = 747 ohm a nH across both ends for the
substrate and skin loss. The whole has Q = Im Z / Re Z of 9.995 at 10 GHz
for any L, 13.5 at 5 GHz, 12.9 at 3.1 GHz and 5.7 at 20 GHz. CP is the
winding's capacitance. It is zero on the line inductors, whose plate and
wire capacitance is in the sections' shunt C.

## Benches

Every bench drives the IP through real impedances:

- a 50 ohm source at RFIN, and 50 ohm with the next stage's 100 fF at RFOUT;
- IREF from a bench reference of 100 uA mirrored from VDD by a 40u/4u
  sg13_lv_pmos pair, so a pin that sits too high starves it;
- EN and MODE from VDD-level sources through 1 kohm with 100 ps edges.

The fixture's resistors and the load are noiseless (`noisy=0`).

| bench | deck | prints |
|---|---|---|
| sp_hg, sp_lp | sp_hg.sp, sp_lp.sp (MODE = 1, 0) around sp.sp | from scripts/sparam.tcl: s21_min_db, s21_max_db, s21_ripple_db, s11_max_db, s22_max_db (3.1 to 7 GHz), k_min, delta_max (0.1 to 20 GHz), s21_5g_db |
| nf_hg | benches/nf_hg.sp (body benches/nf.sp) | from scripts/nf.tcl: nf_max_db, nf_min_db, nf_5g_db |
| tran | tran.sp | p_hg_mw, gain_hg_db, gain_lp_db, p_lp_mw, i_off_ua, gain_re_db, v_iref_margin_v, cs_vds_min_v, cg_vds_min_v, cs_vdss_margin_v, cg_vdss_margin_v, i_cell1..3_ma, i_cell1_lp_ma; vmax_v, vmin_v from scripts/vmax.tcl; t_wake_ns from scripts/wake.tcl |
| bias | bias.sp | i_cell1..3_ma and their mean i_cell_ma, 1.15 to 1.2 us after power-up |

The S-parameter sweep has 200 points a decade (K needs at least 100) and
ends at 20.2 GHz so that a grid point lies past 20 GHz.

The noise figure is the IEEE one, with the source at T0 = 290 K:
F = 1 + (inoise^2 - 4kT Rs)/(4kT0 Rs), with T the simulation temperature.
Only the source and the IP make noise. A noisy 50 ohm load would add about
0.2 dB at tt.

### Transient

The transient runs the whole sequence once.

| time | event |
|---|---|
| 0 | VDD ramps in 1 ns, EN and MODE high |
| 1600 ns | high gain: -30 dBm at 5 GHz for 4 ns, then -10 dBm for 4 ns |
| 1620 ns | MODE falls |
| 2520 ns | low power: the same two tones |
| 2540 ns | MODE rises |
| 3440 ns | -10 dBm for 40 ns, EN falls 2 ns into it (from high gain) |
| 4140 ns | EN rises; -30 dBm bursts every 50 ns from 3 ns before |
| 5737 ns | the last burst, 1600 ns after EN, sets the final gain |

Each wait covers the bias block's settling several times over. Powers and
currents are means over the 50 ns before the high-gain tones, the
low-power tones and EN rising. A gain is the Fourier amplitude of v(rfout)
over ten whole cycles against half the EMF, and a window with fewer than
eight time points a cycle stops the run.

A continuous tone through the wake-up would cost about a second of run time
a nanosecond, so bursts sample it. Each flat top holds 1 ns of settling and
ten cycles plus one spare. scripts/wake.tcl interpolates t_wake_ns between
bursts, so the figure is good to about the 50 ns burst spacing.

One CS and one CG sense unit per cell copy the cell's terminal voltages
through controlled sources, so the kit model's vdss can be saved without
loading the IP or naming a device inside an extracted cell.

The transient saves every node voltage, because vmax_v and vmin_v read
them all, but not the compiled models' internal unknowns, which would make
the raw file several GB. scripts/savelist.tcl writes that list from an
operating point at time zero.

### Block benches

The leaf cells' design benches are in benches/blocks/ and run on the
schematic cells. The signoff benches of the drawn cells,
benches/ankra_cell_block.sp and benches/ankra_bias_block.sp, give each
configuration of kind analog its one row: the cell's gm into 50 ohm at
5 GHz from a bench bias, and one cell's current into a replica load of its
ten CS and ten CG units.

## Real-number model

model/ankra.sv works on the complex envelope of the signal at one carrier.
Its input is the incident wave at RFIN and its output the voltage across
RFOUT's load, both in volts peak, so the gain it applies is S21.

At each carrier the model builds the amplifier as a nodal network of 12
nodes (RFIN, g0 to g4, d0 to d4, RFOUT) and solves it for three states:
high gain, low power and off. The elements are:

- Each inductor as (R_S + jwL) || R_P with R_S = 1 ohm and R_P = 747 ohm a
  nH; the choke carries its winding C.
- The inner sections, between two cells' taps, as pi-sections of series Z
  and half of each tap's shunt Y. They enter through their image
  parameters: cosh(gamma) = 1 + ZY/2 and Z_I = sqrt(Z / (Y (1 + ZY/4))), so
  the Y matrix has coth(gamma)/Z_I on its diagonal and -1/(Z_I sinh(gamma))
  off it.
- The end sections, pads, DC blocks and terminations as elements.
- Each cell as a two-port Y at its taps, including its straps and L_C, from
  eight values at 5 GHz: g_in and c_in, g_fb and c_fb (the reverse
  transfer), gm and its delay tau, g_out and c_out. The input and feedback
  conductances grow with f^2, and the rest follows from the capacitances
  and the delay.

The signal then goes through y = G x (1 + k3 |x|^2), where k3 is complex
and referred to the input. Noise is a complex Gaussian added at the input
on each input event, with a variance per quadrature of R0 k T0 B (F - 1).
F is the noise figure interpolated at the carrier from its values at 3.1, 5
and 7 GHz, and B is NOISE_BW_HZ. EN and MODE select the state after the
measured times (t_wake, t_mode, t_off), and a later change makes a pending
one void.

### Where the parameters come from

The command bench `model` (benches/model.tcl) takes every parameter at the
corner it runs at, from the extracted cells that signoff supplies:

| deck | what | gives |
|---|---|---|
| model_cell.sp | one cell on ankra_bias, with the other two cells, the choke and the VCAS wiring for its DC; ports at the line taps through bench bias tees; high gain, low power, off | Y at the taps, 3 to 7 GHz; each kit capacitor and the termination at 5 GHz |
| model_wake.sp | ankra_bias and the three cells with R_G, C_VG, C_IN and the gate pads; EN rises, MODE falls, EN falls | a CS unit's gm over time: t_wake, t_mode (0.5 dB), t_off (20 dB under the high-gain gm) |
| model_amp.sp | the whole amplifier, both modes | S21 3 to 7 GHz (only for the comparison) and the noise figure |
| model_compress.sp | the whole amplifier under a 5 GHz tone of -40 to -2 dBm, both modes | the compression and AM-PM that k3 is fitted to |

scripts/model_fit.tcl turns the runs into the parameter file. It restates
the top level's line (inductors, fixed wire and junction capacitors, which
kit capacitor sits at which node), and model_cell.sp restates the straps
and L_C. Because the model is built from these restatements and never from
spice/ankra.spice, the comparison at 5 GHz also checks the top level against
its design: a slip there moves the transistors and not the model (fault
model_drain_slip).

The cubic is fitted by least squares in G0 and G0 k3 over the tones up to
the first one that is 0.2 dB off the small-signal gain, where the
third-order term rules. Its range, a_lim, is the largest tone up to which
the cubic stays within 0.5 dB of every tone's gain. Above a_lim the output
keeps the magnitude and phase that it has at a_lim.

### Limits

- The gain is taken at the carrier, so an envelope sees no dispersion
  across its own bandwidth.
- The cell's values are taken at 5 GHz. The band error is at most 0.28 dB
  over the 27 characterisation points (low power, ss, 1.08 V, 85 C).
- The noise figure is the whole amplifier's at the same corner. It is
  added as input noise, with no correlation to the signal path's state.
- The wake-up follows a CS unit's gm on the bias block, so it reads the
  bias and not the lines. It agrees with the transient's 5 GHz bursts
  within the bursts' 50 ns spacing at tt.
