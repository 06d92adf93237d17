* ANKRA bench fixture, shared by every bench deck (architecture, "Benches").
* Include it after setting .param mode (1 high gain, 0 low power).
*
* - Each deck feeds node vdd from {vdd}, the corner's supply, with source vsup.
* - IREF: a bench reference of 100 uA mirrored by sg13_lv_pmos from VDD, so
*   a pin that sits too high starves it as a real reference would (design
*   review R1). 10 um / 1 um devices: Vdsat about 0.15 V at 100 uA.
* - EN and MODE: VDD-level sources through 1 kohm. The fixture resistors are
*   noiseless (design review R6): only the source and the IP make noise.
* - The IP (spice/ankra.spice); signoff supplies the leaf cells ankra_cell and
*   ankra_bias from their xschem netlists.
.include spice/ankra_ind.spice
.include spice/ankra.spice

iref_bench pref 0 100u
xmref_d pref pref vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xmref_o iref pref vdd vdd sg13_lv_pmos w=10u l=1u ng=2
