# Design failures

Each failure met while designing ANKRA: what failed, its cause, its fix.
Figures are from the schematic unless said, with the run that made them.
Items 1 to 17 are from the first cut; items 18 on are from the margins,
layout and extraction work, where "extracted" means the drawn cells as
signed off (build/merged/CELL.spice).

## Amplifier (spice/ankra.spice, benches)

1. **S21 fell to 7.6 dB at 7 GHz in high gain (first cut).** sp_hg at tt:
   7.58 to 8.22 dB. Cause: the gate sections were padded for a guessed cell
   input capacitance of 360 fF; the cell's bench (ankra_cell_ac) gave
   448 fF at 5 GHz, so each gate section held about 690 fF against the
   drain's 600 fF: a lower cutoff and unequal phase velocities. Fix: gate
   padding 132 fF and drain padding 393 fF from the cell's figures (448 and
   187 fF), both lines at 600 fF.

2. **The plan's 9 dB for S21 in high gain at tt: missed after three
   attempts.** (The locked row is 7 dB at every corner and is met.)
   - Attempt 1, L_C = 0.3 nH (a first guess) with the corrected padding:
     8.03 dB least, 8.54 dB most; low power 4.13 dB (sp_hg, sp_lp, tt).
   - Attempt 2, L_C = 0.45 nH (the cell's max-flat value, ankra_cell_ac):
     8.67 dB least, ripple 0.29 dB; low power 4.65 dB, under the plan's 5 dB.
   - Attempt 3, L_C = 0.6 nH (amplifier-level sweep 0.3 to 0.75 nH in both
     modes, chosen where both modes' least S21 is highest with ripple under
     1 dB): 8.82 dB least, 9.50 most; low power 5.15 dB. Kept.
   - Checked, not kept: 0.75 nH gives 8.96 dB but 1.06 dB of ripple and
     S11 -16.6 dB.
   Cause: at 3.5 mA the cell's gm is 41.6 mS (lossless N gm Z/2 = 9.9 dB);
   the line and inductor losses cost about 1.1 dB at 3.1 GHz. What is left:
   more current (the architecture allows up to 5 mA a cell if the corners
   need it; 3.8 mA would add about 0.35 dB for 1.1 mW). Pending as
   s21_hg_tt_target with its best figure, 8.82 dB.

3. **L_C bypassed costs far more than design review R8 assumed.** With the
   first padding, L_C = 0.01 nH gave 6.34 dB least S21 against 7.58 dB with
   0.3 nH (sp_hg, tt). Cause: the cascode node here holds about 467 fF
   (C_o,cs 317 fF with its Miller part, C_i,cg 150 fF, ankra_cell_ac), not
   the 250 fF of the plan. Not a fault of the design; the planted fault is
   still R_G returned to VSS, which fails s21_hg by a far wider margin.

4. **The transient read 6.5 dB where sp read 8.2 dB.** Cause: the cells
   had not reached their current 450 ns after power-up (2.62 against
   3.5 mA): VG rises through the bias block's 5 kohm into C_VG = 20 pF
   (tau about 110 ns), and the first timeline settled for 500 ns only.
   Fix: 1 us after power-up and after EN rises, 700 ns after each MODE
   edge; the bias bench showed the cells within 0.07 % and 0.1 % there.
   The transient's 5 GHz gain now reads 9.09 dB against 9.18 dB from sp.

5. **The S-parameter sweep stopped short of 20 GHz.** `sp dec 200 100Meg
   20G` ends at 19.95 GHz, so scripts/sparam.tcl refused the K band
   (0.1 to 20 GHz not covered; tcltest case sparam-sweep-short). Fix: the
   sweep ends at 20.2G, whose last point is 20.18 GHz.

6. **Highest node: the choke model's inner node at power-up.** tran at
   ff_cold: vmax_v = 1.626 V at 1.7 ns, on the node between the choke's
   series L and its series R; the drain line itself peaks at 1.556 V (d4).
   Cause: the 1 ns VDD ramp rings the 13 nH choke against the drain line's
   capacitance (about 1 GHz). The locked 1.65 V row is met; the plan's
   1.6 V is exceeded on that model node only. Not fixed yet: kept as the
   figure (the measure counts every node), to be looked at with the
   corners.

6b. **The plan's choke condition cannot be built.** "No resonance below
   20 GHz" for 13 nH allows under 5 fF of winding, where a real 13 nH
   choke has tens of fF or more. Cause: the plan's inductor model has no
   capacitance. Fix: the choke in spice/ankra.spice carries a 40 fF
   estimate, counted in d0's end shunt C, and the datasheet condition is
   the largest winding capacitance at which the rows pass: 280 fF, from
   `make choke` (doc/choke.md).

7. **vmax counted states that are no voltage.** The raw file of the
   transient types the compiled PSP model's state unknowns (#flow(...),
   #implicit_equation_N, #intN, #noi) as voltages. Fix: scripts/vmax.tcl
   leaves those names out; every node and device terminal still counts.

## ankra_cell (from its design runs)

8. **C_i,cg read 3 fF at 1 GHz.** Below about 2 GHz the CG gate's RC
   network (rppd into the local cap_rfcmim) still moves the gate. Fix: the
   capacitances are extracted at 5 GHz.
9. **CS margin came out -1.5 mV.** The VCAS rule used XB; L_C drops about
   1.6 mV between XB and XA. Fix: the rule uses XA.
10. **A passives run hung.** A cap_rfcmim fed only by an AC current source
    left a floating DC node. Fix: driven by a voltage source.
11. **VCAS at ss, 1.08 V, -20 C is 0.905 V, 5 mV over the 0.9 V guide**
    (ankra_cell_op). Kept with ten CG instances; twelve would give 0.891 V
    for about 35 fF more at D.

## ankra_bias (from its design runs)

12. **VCAS stack over a triode MOS:** CS margin over Vdsat only 0.065 V at
    ss, 1.08 V, -20 C; the triode resistance follows mobility. Fix: rppd Rx
    under the CG replica: 0.113 V there.
13. **VCAS PMOS mirror at 10u/0.5u left saturation at ss, 1.08 V.** Fix:
    40u/0.5u in weak inversion (still only +0.016 V at ss, 1.08 V, 85 C).
14. **Floating nodes.** A NOR-based MODE decode left its series node
    floating with EN=0, MODE=1; a source switch left a node floating in
    high gain. Fix: inverters only, low-power sections switched through
    their cascode gates.
15. **Diode loop peaking:** Z(IREF) peaked about 12 dB near 2 GHz at ss
    cold. Fix: Ciref, 0.94 pF cap_cmim on IREF.
16. **Slow power-up:** VCAS behind 40 kohm into 6 pF (240 ns) left the cells
    at 2.7 mA 500 ns after power-up. Fix: Mbyp_vcas bypasses Rvcas while
    EN = 1.
17. **xschem exited 10** though it wrote the netlist: symbol pins typed in
    and out against iopin ports. Fix: every symbol pin inout.

## Margins, layout and extraction

### Bias block (ankra_bias)

18. **Replica CG in triode, mirror error.** At ff, 85 C the replica's CG
    drain (x_rep) fell below the cells' XA. Fix: the Rls/Mls level shift
    with Cls across it lifts the replica CG drain 0.14 V above VG.
19. **Cell current spread +-9 % over the corners.** The long-L NMOS
    turnaround varied 18 %/V with Vds even at L = 4 um. Fix: self-cascode
    composites (200u/1u over 30u/4u); the spread is now -3.3 % to +2.7 %
    (ankra_bias_op, five corners).
20. **PMOS multiplier short of headroom at 1.08 V (-3.4 % current).**
    Cascode gates on vcas_mid put the units in triode; a tap of Rx failed at
    ff; Ry in the diode leg starved Mturn. Fix: Mpy, a separate sink into
    Ry, sets pcas 0.17 V under pbias; the multiplier's error is within
    +-0.4 %.
21. **EN gate dropped 0.2 V at ss, -20 C** with a 10 um switch. Fix: 60 um,
    74 mV drop, against leakage.
22. **Off current 4.6 uA at ff, 85 C.** Mturn_t leaks (23 nA/um at L = 1 um);
    a PMOS pull-up on nturn_s kicked that node to 1.63 V when EN rose. Fix:
    a weak 0.5u/10u pull-down; 1.56 uA at ff_hot (ankra_bias_tran).
23. **Slow start at ss, -20 C:** C_VG charged through Rls and Rvg. Fix:
    Mclamp, a diode across Rls.
24. **sg13_lv_pmos loses current at finger widths above about 15 um** (a
    40 um single finger gave a quarter of two 20 um fingers). Every finger
    is 10 um or less.
25. **The kit's device generators drew DRC errors alone:** L > 0.13 um with
    full via cover (M2.b; viasrc/viadrn 90), W = 0.5 um at L = 0.13 um
    (M2.b, M2.d; switches made 1 um), W = 0.15 um at L = 10 um (M1.b; 0.5 um
    with viasrc/viadrn 50), unused bottom gate pads (M2.d; Metal2 patches).
26. **Layout wiring:** stubs of the two switch rows collided (M4.b; the
    channel split in two), a via table reused for the cascodes shorted p_hg
    to nrep (lvs; its own table), gate-bus via pads too close to gate pads
    (M2.b, M2.e; moved).
27. **The amplifier's cells read 3.65 mA 1 us after power-up at ss** against
    3.87 mA settled: the gate line and C_IN add to C_VG. Fix: the tran
    bench waits 1.6 us after power-up and EN, 0.9 us after each MODE edge.
28. **CS under the instantaneous vdss at 1.08 V under the -10 dBm tone:
    missed after three attempts.** The budget is CS Vds over the kit's vdss
    at least zero at every corner under the stress tone.
    - Attempt 1, VCAS from two PMOS units into Mcas and Rx (uncascoded
      mirror): ss_cold -0.038 V, ss_hot -0.035 V (tt +0.027 V).
    - Attempt 2, the VCAS source widened to 4 and 6 units with Rx scaled:
      XA rose 7 to 14 mV at ss but 24 to 36 mV at tt, and the replica CG
      left saturation at ff, 85 C (-0.018, -0.040 V). Not kept.
    - Attempt 3, the present block: ss_hot -0.047 V, ss_cold -0.049 V
      (first-cut amplifier, ankra_bias's own run); against the DC vdss it
      passes by +0.006 and +0.008 V.
    Cause: at ss, -20 C the CG needs VCAS = XA + 0.69 V; clearing the
    instantaneous vdss needs XA near 0.38 to 0.40 V, which puts VCAS within
    20 to 35 mV of a 1.08 V supply. A current-defined VCAS leg stays 80 to
    105 mV under VDD, and a higher XA pushes the replica CG out of
    saturation at ff, 85 C. On the extracted core the tran bench reads
    cs_vdss_margin_v -0.022 V at ss_hot (high gain). Pending with its best
    figure; the gain rows are met there.

28b. **mode_b, the MODE inverter's output, fell to -0.27 V at ss_hot on the
    extracted core** (tran, vmin_v -0.196 to -0.288 V over the corners, the
    MODE falling edge). Cause: in the routing channel mode_b ran beside MODE
    and EN: 67 of its 85 fF coupled to them and 7 fF to VSS, so a 100 ps
    edge carried it past the rail before the 1 um inverter could answer;
    en_b had 35 of 125 fF on EN. Fix: grounded Metal3 lines between EN,
    MODE, en_b and mode_b, x_rep moved beside VSS, vcas_mid away from
    vcas_int (mode_b now 5.2 fF to MODE, 68 fF to VSS). vmin_v now -0.098 to
    -0.128 V; the block grew 4.2 % (142.3 x 158.1 um). The block bench
    prints vmin_mode_v, which reads -0.24 V on the old layout and -0.03 V
    now (tt, extracted).

### Cell (ankra_cell)

29. **The first drawing extracted to C_in 528 fF and C_out 227 fF** (tt,
    per-finger netlist). Metal2 straps to the top gate bars cost 26 fF at G,
    and bands at minimum spacing 11 fF at D and 30 fF from XA to VSS. Fix:
    the top bars hang on the gate ring; bands 0.6 um apart, Metal4/Metal5
    1.4 um.
30. **`option temp` is undone by `reset`** in ngspice, so the first hot
    figures of ankra_cell_op were cold. Fix: `.options temp={junction_temp}` and
    `alterparam`.
31. **The extracted ac deck saved every vector and grew to 20 GB.** Fix: a
    `.save` list (74 MB).
32. **The first gencell call placed nothing.** Fix: set the box first, then
    centre each instance with `move`.

### Amplifier on the extracted core

33. **A transient of the per-finger extraction ran past 20 minutes a
    corner.** Magic extracts one device a finger: 650 PSP instances and
    15,101 unknowns against 3,168 on the schematic (each RF finger has some
    forty internal unknowns). Signoff stopped tran at its 20 minute limit
    at ss_hot. The same netlist also gives an RF device a third of its
    drawn gate resistance (the kit's gate resistance comes once an
    instance) and a charge term that the kit adds under three fingers, 77
    fF more at G (492 against 415 fF at tt). Fix, a change of the plan:
    scripts/merge_fingers.tcl joins each transistor's parallel fingers back
    into its schematic instances (ng fingers each, drain and source areas
    summed), keeps every extracted capacitor, and signoff simulates that
    netlist (`extracted` in signoff/ankra.toml); signoff checks that it
    matches the schematic. tran now takes 4.2 minutes at ss_hot. The
    gate resistance of the drawn units now comes from the kit's model for
    both the CS and the CG, so the plan's 3.2 ohm restored at each G is
    gone; nf_hg_drawn (schematic cell with the drawn wiring) reads the same
    NF as nf_hg to 0.0001 dB at tt and ss_hot.
34. **nf_hg_drawn read 0.7 dB above nf_hg (5.50 against 4.80 dB at
    ss_hot).** Cause: the schematic devices keep the kit's pre_layout=1,
    its own estimate of overlap and fringe capacitance, and the bench added
    the drawn wiring on top. Fix: the bench gives the cell's transistors
    pre_layout=0, as extraction does.
35. **The tran raw file was 1.2 GB on the schematic** and would have been
    several GB on the extracted core: `.save allv` keeps the compiled
    models' internal unknowns (2,699 of 2,889 vectors). Fix:
    scripts/savelist.tcl lists the node voltages from an operating point at
    time zero and writes an ngspice script that saves them and runs the
    transient (43 MB). ngspice's `source` reads a plain file as a circuit, a
    save list sourced alone did not hold in a later analysis, and a `>` on
    a `shell` line is taken by ngspice; the script is an `*ng_script` with
    the analysis in it, and writes its own file.
36. **One L_C cannot flatten both modes on the extracted core.** The cell's
    max-flat value is 0.39 nH in high gain and 0.94 nH in low power
    (ankra_cell_ac on build/merged/ankra_cell.spice). Swept 0.35 to 0.65 nH
    with the terminations at 39 to 50 ohm (sp_hg, sp_lp, five corners):
    high gain wants 0.35 to 0.45 nH, low power 0.55 nH or more. Kept
    0.45 nH with 43 ohm terminations: least S21 8.39 dB (HG) and 3.79 dB
    (LP) at ss_hot, ripple at most 1.17 and 1.19 dB (ff_cold).
37. **The terminations' rsil moves 37 to 67 ohm over the corners**
    (+0.3 %/K; 43 ohm at -20 C and 59 ohm at 85 C for a 50 ohm tt part),
    so the lines' end reflections set the ripple at ff_cold and ss_hot.
    The terminations are 43 ohm at 27 C (50 ohm near 60 C): that raised
    least S21 at ss_hot by 0.3 to 0.4 dB against 50 ohm, for S11 and S22 of
    -13.6 and -12.7 dB at ff_cold.
38. **The low-power S21 budget at ss_hot (4.0 dB): missed after three
    attempts.** The locked row is 3 dB.
    - Attempt 1, L_C 0.45 nH, terminations 43 ohm, per-finger netlist:
      3.36 dB.
    - Attempt 2, per-finger netlist, L_C 0.55 nH, 45 ohm terminations, and
      the gate sections padded for the mean of both modes' C_in (622 and
      579 fF): 3.81 dB against 3.84 dB without it; not kept.
    - Attempt 3, L_C 0.5 nH and 39 ohm terminations on the joined netlist:
      4.11 dB, but ripple 1.41 dB and S11 -12.2 dB at ff_cold; not kept.
    Kept: 3.79 dB (item 36). Cause: the low-power cell's cascode pole; one
    L_C serves both modes.
39. **The flatness budget (0.8 dB at every corner) and the stretch rows
    (1 dB): missed at ff_cold and ss_hot.** Same sweep as item 36; no
    pair of L_C and termination gave both modes under 1 dB at every
    corner (best: 0.4 nH and 46 ohm, 1.02 and 1.05 dB). Printed, stretch.

### Benches

40. **gain_re_db read -67.6 dB.** With a 1 ns step cap (five whole 5 GHz
    cycles) the solver stepped over some wake-up bursts and saw the tone as
    standing. Fix: a 0.93 ns cap, and each gain window checks that it holds
    at least 8 time points a cycle.
41. **vmin read -0.45 V on device internals.** With the kit's RF model the
    `#bs` and `#bd` unknowns hold its NQS states (-0.22 V at rest) and `#di`
    reads 0 V on a biased drain. Fix: vmax and vmin leave out every
    DEVICE#... unknown and every saved @ parameter.
42. **`make crossings` stopped on a missed row.** signoff sim exits 1 when a
    row is missed; the target took that for a failed run. Fix: only a bench
    that leaves no figure fails the target.

### Model

43. **The model read 0.21 dB high in high gain and 0.16 dB in low power
    at 5 GHz (0.51 dB over the band)** with a unilateral cell (Y11, Y21,
    Y22 from the block run). Cause: the cascode's reverse transfer (Y12,
    about 12.5 fF of feedback) loads the gate line with the drain line's
    voltage. Fix: Y12 in the cell (g_fb, c_fb) and a nodal solve of the two
    lines in place of the chain formula; 0.004 dB at 5 GHz, 0.16 dB over
    the band (tt, extracted, with the rsil terminations of item 47).
44. **Icarus ran the model into a segmentation fault.** A task's output
    argument written straight into an array element with a loop index
    (`c_div(..., vr[r], vi[r])`) crashes vvp 13. Fix: outputs into
    scalars, then copied. Also, a string parameter passed down from a
    parameter of the bench fails to bind, and an untyped one shorter than
    its default crashes: the parameter file comes by `+ankra_params=FILE`.
45. **The model's wake-up read 488 ns against 747 ns in tran (tt).** The
    first cut took it from the cell current settling to within 7 %. Two
    causes: the gain follows the CS units' gm (with VCAS), not the
    current, and C_IN and the gate pads hang on VG through R_G, so the
    bias charges 31 pF, not C_VG's 20 pF. Fix: the wake deck carries C_IN
    to the source and the pads, and reads the CS unit's gm: 721 ns. 5 GHz
    bursts gave no usable gain: without a step cap ngspice took 22 points
    in 4 ns, and with a 10 ps cap the run would have taken 15 minutes.
46. **The model's IIP3 read 5.7 dBm in high gain and 16.2 dBm in low
    power; the transistor two-tone run (-20 dBm a tone, tt) gives 3.85
    and 4.76 dBm.** Causes: a real cubic sees only AM-AM, while the
    cascode's AM-PM (-1.6 degrees at -11 dBm) makes most of the
    third-order product; a fit over every tone within 1 dB leans on the
    fifth-order region; and in low power the gain expands by 0.42 dB and
    comes back at -2 dBm, so a fit window that skips out and back takes in
    the top tone. Fix: a complex k3 fitted over the tones up to the first
    one 0.2 dB off the small-signal gain: 4.06 and 4.44 dBm (model, tt,
    still with the rsil terminations of item 47).

### Terminations

47. **Flatness and the low-power budget, three more attempts (sp_hg and
    sp_lp at the five corners, extracted).** The ripple at ff_cold and
    ss_cold, and the least low-power S21 at ss_hot, came from the
    terminations: rsil moves +0.33 %/K (36.4, 42.6 and 50.3 ohm at -20, 27
    and 85 C for the 43 ohm part), so the lines are mismatched at both
    ends of the temperature range.
    - Attempt 1, 1 ohm in series with each L_C (damping its peak): high
      gain ripple 1.08 dB at ff_cold, low power 1.21 dB, least low-power
      S21 at ss_hot 3.65 dB. Worse; not kept.
    - Attempt 2, both terminations in rppd (164.3, 164.3 and 163.8 ohm for
      a 2u/1u part at -20, 27 and 85 C), 43 ohm (w=10u l=1.39u), L_C
      0.45 nH: least low-power S21 at ss_hot 4.11 dB, S11 and S22 at most
      -16.8 dB, but high-gain ripple 1.11 dB at ss_cold.
    - Attempt 3, rppd terminations with L_C 0.40, 0.42, 0.45 and 0.50 nH
      and 40, 43, 45 and 46 ohm: 0.40 nH gives ripple 0.93 and 0.82 dB but
      3.94 dB at ss_hot; 0.42 nH and 43 ohm gives ripple at most 0.998 dB
      (high gain, ss_cold) and 0.79 dB (low power, ff_hot) and 4.01 dB at
      ss_hot. Kept.
    The flatness stretch rows and the 4.0 dB low-power budget are now met
    at the five corners, by 0.002 and 0.011 dB. The plan's 0.8 dB flatness
    budget is still missed (0.998 dB) and stays pending.

### Scripts

48. **`make crossings` would stop on "the runs do not say which netlists
    they simulated".** `switch` on `[lsort [dict keys ...]]` got the
    one-element list "{Configured netlists}" with its braces, so no case
    matched. Fix: `[join ...]` of the sorted keys; the run of
    doc/crossings.md went through with it.
