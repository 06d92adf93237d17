* THE IP
.include spice/ankra_ind.spice
.include spice/ankra.spice

* BENCH REFERENCE
* 100 uA mirrored from VDD by a PMOS pair, so an IREF pin that sits too high
* starves it as a real reference would. 40u/4u: about 0.35 % mismatch.
iref_bench pref 0 100u
xmref_d pref pref vdd vdd sg13_lv_pmos w=40u l=4u ng=4
xmref_o iref pref vdd vdd sg13_lv_pmos w=40u l=4u ng=4
