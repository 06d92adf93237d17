# Design failures

Each failure met while designing ANKRA: what failed, its cause, its fix.
Figures are from the schematic unless said, with the run that made them.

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
   `make choke` (docs/choke.md).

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
