proc netcaps {name extracted} {
    set dir [ankra::rundir $name]
    set out [file join $dir cells.spice]
    set res [ankra::script netcaps.tcl -cell cell [ankra::case netcaps_schematic.spice] \
        [ankra::case $extracted] $out]
    list $res $out
}

proc netcaps_lines {path} {
    set fd [open $path r]
    set lines [split [string trim [read $fd]] \n]
    close $fd
    return $lines
}

test netcaps-drawn {wiring capacitors on known nets are taken, the others counted} -body {
    lassign [netcaps netcaps-drawn netcaps_drawn.spice] res out
    set f [ankra::figures $res]
    set bad {}
    ankra::near bad $f caps_taken 4 0
    ankra::near bad $f c_taken_ff 14.25 1e-9
    ankra::near bad $f caps_left 2 0
    ankra::near bad $f c_left_ff 7 1e-9
    set lines [netcaps_lines $out]
    foreach want {
        {cwire1 a vss 1e-14} {cwire2 mid b 2.5e-15} {cwire3 b 0 5e-16} {cwire4 a mid 1.25e-15}
        {.subckt other x y} {xm1 mid a vss vss nmos_unit w=1u l=0.13u} {cpad mid vss 1f}
    } {
        if {$want ni $lines} { lappend bad "no line '$want'" }
    }
    foreach unwanted {x0 x1 c1 c3 c6} {
        if {[lsearch -glob $lines "$unwanted *"] >= 0} { lappend bad "line of $unwanted copied" }
    }
    if {[lindex $lines end] ne ".ends cell"} { lappend bad "the cell does not end the file" }
    set bad
} -result {}

test netcaps-schematic-given {the schematic given as the extracted cell adds nothing} -body {
    lassign [netcaps netcaps-schematic-given netcaps_schematic.spice] res out
    set f [ankra::figures $res]
    set bad {}
    ankra::near bad $f caps_taken 0 0
    ankra::near bad $f caps_left 0 0
    set lines [netcaps_lines $out]
    if {[llength [lsearch -all -glob $lines c*]] != 1} { lappend bad "capacitor lines: [lsearch -all -inline -glob $lines c*]" }
    set bad
} -result {}

# FAULTS

test netcaps-fail-missing {a missing extracted netlist} -body {
    ankra::refused [lindex [netcaps netcaps-fail-missing no_such.spice] 0] {no such file}
} -result {}

test netcaps-fail-no-cell {a netlist without the cell} -body {
    ankra::refused [ankra::script netcaps.tcl -cell other [ankra::case netcaps_schematic.spice] \
        [ankra::case netcaps_drawn.spice] [file join [ankra::rundir netcaps-fail-no-cell] out.spice]] \
        {no subcircuit other}
} -result {}

test netcaps-fail-garbled {a capacitance that is not a number} -body {
    ankra::refused [lindex [netcaps netcaps-fail-garbled netcaps_garbled.spice] 0] {not a number: '1O\.5f'}
} -result {}

test netcaps-fail-ports {ports in another order} -body {
    ankra::refused [lindex [netcaps netcaps-fail-ports netcaps_ports.spice] 0] {ports of cell}
} -result {}

test netcaps-fail-no-ends {a cell never closed} -body {
    ankra::refused [lindex [netcaps netcaps-fail-no-ends netcaps_no_ends.spice] 0] {has no \.ends}
} -result {}

test netcaps-fail-arguments {no -cell} -body {
    ankra::refused [ankra::script netcaps.tcl [ankra::case netcaps_schematic.spice] \
        [ankra::case netcaps_drawn.spice] out.spice] {usage}
} -result {}

cleanupTests
