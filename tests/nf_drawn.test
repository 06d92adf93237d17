proc nf_drawn {env} {
    set saved {}
    foreach v {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP} {
        if {[info exists ::env($v)]} { lappend saved $v $::env($v); unset ::env($v) }
    }
    dict for {v x} $env { set ::env($v) $x }
    set here [pwd]
    cd $ankra::root
    set code [catch {exec [info nameofexecutable] benches/nf_drawn.tcl 2> [file join $ankra::buildtests .nf_drawn.err]} out opts]
    cd $here
    foreach v {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP} { unset -nocomplain ::env($v) }
    dict for {v x} $saved { set ::env($v) $x }
    set fd [open [file join $ankra::buildtests .nf_drawn.err] r]
    set err [string trimright [read $fd] \n]
    close $fd
    set status [expr {$code ? [lindex [dict get $opts -errorcode] 2] : 0}]
    if {$code && [lindex [dict get $opts -errorcode] 0] ne "CHILDSTATUS"} { set status 1 }
    dict create code $status out [expr {$code ? "" : $out}] err $err
}

test nf-drawn-fail-outside-signoff {no SIGNOFF_DIR and friends} -body {
    ankra::refused [nf_drawn {}] {^nf_drawn\.tcl: SIGNOFF_DIR is not set}
} -result {}

test nf-drawn-fail-no-netlist {a netlist that is not there} -body {
    set dir [ankra::rundir nf-drawn-fail-no-netlist]
    set header [file join $dir header.spice]
    close [open $header w]
    ankra::refused [nf_drawn [list SIGNOFF_DIR $dir SIGNOFF_HEADER $header \
        SIGNOFF_NETLIST [file join $dir no_such.spice] SIGNOFF_TEMP 27]] {no .*no_such\.spice}
} -result {}

cleanupTests
