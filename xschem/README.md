# xschem

The leaf cells of ANKRA, one block a file, each an xschem schematic with its
symbol. Each schematic carries a note of its performance and the reason for
each device's size beside it.

| cell | ports | what |
|---|---|---|
| ankra_cell | G D XA XB VCAS VSS | the bandwidth-enhanced cascode: CS and CG, each ten sg13_lv_nmos instances (w=25u l=0.13u ng=5, rfmode=1, no m=); VCAS through its own rppd into a local cap_rfcmim. L_C between XA and XB is outside the cell (spice/ankra.spice). |
| ankra_bias | IREF EN MODE VG VCAS VDD VSS | the low-voltage cascode current mirror with the MODE leg, the EN switches and their inverters, the VG filter R and the VCAS leg |

`make netlists` writes build/ankra_cell.spice and build/ankra_bias.spice
(xschem -n -s -q -x with the kit's xschemrc, the top cell as a .subckt);
no netlist is committed. Their design benches are in benches/blocks/.
