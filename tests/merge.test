proc merge_run {name extracted schematic} {
    set out [file join [ankra::rundir $name] merged.spice]
    set res [ankra::script merge_fingers.tcl [ankra::case $extracted] [ankra::case $schematic] $out]
    set text ""
    if {[file exists $out]} {
        set fd [open $out r]; set text [read $fd]; close $fd
    }
    return [list $res $text $out]
}

# Cell a: six fingers, two written source first (X1, X4), so their ad and
# as swap: drain D holds 1+1+1+1+1+1 = 6 pF, source S 2+3+1+1+1+1 = 9 pF,
# pd 24 um, ps 6+8+4+4+4+4 = 30 um, half to each ng=3 instance. Two dummy
# fingers become one device of ng=2. Cell b: two fingers, one flipped.
test merge-join {fingers dealt to the schematic instances, areas summed in the schematic's orientation} -body {
    lassign [merge_run merge_join merge_extracted.spice merge_schematic.spice] res text out
    set lines [lsearch -all -inline -not -glob [split $text \n] {[*]*}]
    list [dict get $res code] [dict get $res err] [lrange $lines 1 end]
} -result [list 0 {} [list \
    {XM1 D G S B sg13_lv_nmos w=6u l=0.13u ng=3 rfmode=1 ad=3e-12 as=4.5e-12 pd=1.2e-05 ps=1.5e-05 pre_layout=0} \
    {XM2 D G S B sg13_lv_nmos w=6u l=0.13u ng=3 rfmode=1 ad=3e-12 as=4.5e-12 pd=1.2e-05 ps=1.5e-05 pre_layout=0} \
    {XM3 D B S B sg13_lv_pmos w=1u l=0.5u ng=1 ad=5e-13 as=5e-13 pd=3e-06 ps=3e-06 pre_layout=0} \
    {X7 B B B B sg13_lv_nmos w=4e-06 l=0.13u ng=2 ad=2e-12 as=4e-12 pd=8e-06 ps=1.3e-05 pre_layout=0} \
    {Cw0 D G 1.5e-15} \
    {X9 D S B rppd l=2u w=0.5u} \
    .ends {} \
    {.subckt b X Y} \
    {XMb X X Y Y sg13_lv_nmos w=4u l=1u ng=2 ad=4e-12 as=4e-12 pd=1.2e-05 ps=1.2e-05 pre_layout=0} \
    .ends {} {}]]

test merge-note {each cell says what wrote it} -body {
    lassign [merge_run merge_note merge_extracted.spice merge_schematic.spice] res text out
    regexp -all -line {^\* written by scripts/merge_fingers\.tcl from .*merge_extracted\.spice: [0-9]+ transistors$} $text
} -result 2

foreach {name extracted schematic pattern} {
    short     merge_short.spice     merge_schematic.spice {XM1, XM2 want 6 fingers, the layout has 5}
    garbled   merge_garbled.spice   merge_schematic.spice {not a number: 1q}
    no-cell   merge_extracted.spice merge_no_b.spice      {no subcircuit b}
    missing   merge_none.spice      merge_schematic.spice {no such file}
} {
    test merge-fail-$name "refused: $name, and no netlist written" -body {
        lassign [merge_run merge_fail_$name $extracted $schematic] res text out
        concat [ankra::refused $res $pattern] [expr {[file exists $out] ? "wrote $out" : ""}]
    } -result {}
}
