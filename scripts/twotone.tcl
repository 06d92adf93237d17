#!/usr/bin/env tclsh
# Usage: tclsh scripts/twotone.tcl ?-dbm P? ?DIR?  (DIR defaults to $SIGNOFF_DIR)

source [file join [file dirname [info script]] model_fit.tcl]

# IIP3 from one run: tones at F1 and F2, products at 2 F1 - F2 and 2 F2 - F1,
# each averaged over the pair, over [T0, T1]
proc twotone_iip3 {rows p_dbm f1 f2 t0 t1} {
    set tones {}
    set products {}
    foreach f [list $f1 $f2] { lappend tones [tone_amplitude $rows $f $t0 $t1] }
    foreach f [list [expr {2 * $f1 - $f2}] [expr {2 * $f2 - $f1}]] { lappend products [tone_amplitude $rows $f $t0 $t1] }
    set tone [expr {([lindex $tones 0] + [lindex $tones 1]) / 2}]
    set product [expr {([lindex $products 0] + [lindex $products 1]) / 2}]
    if {$tone <= 0 || $product <= 1e-9 * $tone} { error "no tone or no third-order product in the output" }
    expr {$p_dbm + 10 * log10($tone / $product)}
}

if {[info exists argv0] && [file tail $argv0] eq "twotone.tcl"} {
    set p_dbm -20.0
    set dir ""
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set arg [lindex $argv $i]
        if {$arg eq "-dbm" && $i + 1 < [llength $argv]} {
            set p_dbm [lindex $argv [incr i]]
        } elseif {[string match -* $arg] || $dir ne ""} {
            puts stderr "twotone.tcl: unknown argument $arg"
            exit 1
        } else {
            set dir $arg
        }
    }
    if {$dir eq ""} {
        if {![info exists env(SIGNOFF_DIR)]} { puts stderr "twotone.tcl: no DIR and no SIGNOFF_DIR"; exit 1 }
        set dir $env(SIGNOFF_DIR)
    }
    if {![string is double -strict $p_dbm]} { puts stderr "twotone.tcl: -dbm '$p_dbm' is not a number"; exit 1 }
    foreach mode {hg lp} {
        if {[catch {
            set rows [read_table [file join $dir twotone_$mode.dat] {time v(rfout)}]
            twotone_iip3 $rows $p_dbm 4.96e9 5.04e9 4e-9 16.5e-9
        } iip3]} {
            puts stderr "twotone.tcl: $iip3"
            exit 1
        }
        puts [format "twotone_iip3_%s_dbm = %.2f" $mode $iip3]
    }
}
