package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests vmax]
file delete -force $work
file mkdir $work [file join $work init]

# Runs tests/cases/NAME.sp in a fresh folder with no user start-up file;
# returns the raw file's path.
proc vmax_sim {name} {
    global root work
    set run [file join $work $name]
    file delete -force $run
    file mkdir $run
    set deck [file join $root tests cases $name.sp]
    set init [file join $work init]
    if {[catch {exec -ignorestderr sh -c "cd '$run' && SPICE_USERINIT_DIR='$init' ngspice -b '$deck'" > [file join $run $name.log]} msg]} {
        error "ngspice failed on $name: $msg"
    }
    return [file join $run $name.raw]
}

# {status output} of vmax.tcl
proc vmax_run {args} {
    global root
    set status [catch {exec tclsh [file join $root scripts vmax.tcl] {*}$args 2>@1} out]
    return [list $status $out]
}

proc vmax_value {out} {
    if {![regexp {vmax_v = (\S+)} $out -> v]} {
        return "no figure in: $out"
    }
    return $v
}

test vmax-order-a {highest node first in the list; a 13 A branch current does not count} -body {
    lassign [vmax_run [vmax_sim vmax_order_a]] status out
    list $status [expr {abs([vmax_value $out] - 1.3) < 1e-6}] [regexp {v\(top\), 1e-0?9 s} $out]
} -result {0 1 1}

test vmax-order-b {highest node inside a subcircuit and last in the list} -body {
    lassign [vmax_run [vmax_sim vmax_order_b]] status out
    list $status [expr {abs([vmax_value $out] - 1.4) < 1e-6}] [string match {*v(x1.inner)*} $out]
} -result {0 1 1}

test vmax-missing {a missing file fails} -body {
    lassign [vmax_run [file join $work no_such.raw]] status out
    list $status [string match {*no such file*} $out] [string match {*vmax_v*} $out]
} -result {1 1 0}

test vmax-empty {an empty file fails} -body {
    lassign [vmax_run [file join $root tests cases vmax_empty.raw.txt]] status out
    list $status [string match {*empty file*} $out]
} -result {1 1}

test vmax-header-only {a header with no data part fails} -body {
    lassign [vmax_run [file join $root tests cases vmax_header_only.raw.txt]] status out
    list $status [string match {*no 'Binary:' line*} $out]
} -result {1 1}

test vmax-garbled {a garbled variable count fails} -body {
    lassign [vmax_run [file join $root tests cases vmax_garbled_count.raw.txt]] status out
    list $status [string match {*garbled variable count*} $out]
} -result {1 1}

test vmax-ascii {an ASCII raw file fails} -body {
    lassign [vmax_run [vmax_sim vmax_ascii]] status out
    list $status [string match {*ASCII raw file*} $out]
} -result {1 1}

test vmax-truncated {a data part cut short fails} -body {
    set good [vmax_sim vmax_order_a]
    set fh [open $good rb]; set data [read $fh]; close $fh
    set cut [file join $work vmax_truncated.raw]
    set fh [open $cut wb]; puts -nonewline $fh [string range $data 0 end-13]; close $fh
    lassign [vmax_run $cut] status out
    list $status [string match {*truncated at point*} $out]
} -result {1 1}

test vmax-nan {a value that is not a number fails} -body {
    set head "Title: * nan case\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n"
    set bad [file join $work vmax_nan.raw]
    set fh [open $bad wb]
    puts -nonewline $fh $head
    puts -nonewline $fh [binary format q4 {0.0 0.5 1e-9 NaN}]
    close $fh
    lassign [vmax_run $bad] status out
    list $status [string match {*not a finite number*} $out]
} -result {1 1}

test vmax-no-input {no file and no SIGNOFF_DIR fails} -body {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    lassign [vmax_run] status out
    array set ::env $saved
    list $status [string match {*SIGNOFF_DIR is not set*} $out]
} -result {1 1}

# LEAST NODE AND NODE SET

# figure NAME in OUT, or ""
proc vmax_figure {out name} {
    if {![regexp -line "^$name = (\\S+)\$" $out -> v]} { return "" }
    return $v
}

proc close_to {value expected} {
    expr {$value ne "" && abs($value - $expected) < 1e-6}
}

# binary transient raw file: NAMES and TYPES, time first, and ROWS
proc vmax_write_raw {path names types rows} {
    set head "Title: * hand-written case\nPlotname: Transient Analysis\nFlags: real\n"
    append head "No. Variables: [llength $names]\nNo. Points: [llength $rows]\nVariables:\n"
    foreach n $names t $types i [lsearch -all $names *] {
        append head "\t$i\t$n\t$t\n"
    }
    append head "Binary:\n"
    set fh [open $path wb]
    puts -nonewline $fh $head
    foreach row $rows { puts -nonewline $fh [binary format q* $row] }
    close $fh
    return $path
}

test vmin-order-a-every-node {every node: the bench node's extremes} -body {
    lassign [vmax_run [vmax_sim vmin_order_a]] status out
    list $status [close_to [vmax_figure $out vmax_v] 1.5] [close_to [vmax_figure $out vmin_v] -0.9] \
        [regexp {vmin at node v\(bench\), 2e-0?9 s} $out]
} -result {0 1 1 1}

test vmin-order-a-within {inside x1 and its pin: the lowest node first in the list} -body {
    lassign [vmax_run -within x1 -pins pin [vmax_sim vmin_order_a]] status out
    list $status [close_to [vmax_figure $out vmax_v] 1.2] [regexp {vmax at node v\(x1\.alpha\), 2e-0?9 s} $out] \
        [close_to [vmax_figure $out vmin_v] -0.6] [regexp {vmin at node v\(x1\.alpha\), 1e-0?9 s} $out]
} -result {0 1 1 1 1}

test vmin-order-b-within {inside x1: the lowest node last in the list} -body {
    lassign [vmax_run -within x1 [vmax_sim vmin_order_b]] status out
    list $status [close_to [vmax_figure $out vmax_v] 1.1] [regexp {vmax at node v\(x1\.zeta\), 2\.5e-0?9 s} $out] \
        [close_to [vmax_figure $out vmin_v] -0.7] [regexp {vmin at node v\(x1\.zeta\), 1\.5e-0?9 s} $out]
} -result {0 1 1 1 1}

test vmin-order-b-pin {a pin named in -pins counts} -body {
    lassign [vmax_run -within x1 -pins pin [vmax_sim vmin_order_b]] status out
    list $status [close_to [vmax_figure $out vmin_v] -0.8] [regexp {vmin at node v\(pin\), 2\.5e-0?9 s} $out]
} -result {0 1 1}

test vmin-device-unknowns {a compiled device's unknowns (#) and a saved parameter (@) are no nodes} -body {
    set names {time v(a) v(@n.x1.nsg13_lv_nmos[vdss]) v(n.x1.nsg13_lv_nmos#bs) v(x1.b) i(v1)}
    set types {time voltage voltage voltage voltage current}
    set raw [vmax_write_raw [file join $work vmin_unknowns.raw] $names $types {
        {0.0 0.1 2.0 -0.3 -0.05 5.0}
        {1e-9 0.5 2.5 -0.4 -0.1 -7.0}
        {2e-9 0.2 2.2 -0.2 0.3 1.0}
    }]
    lassign [vmax_run $raw] status out
    list $status [close_to [vmax_figure $out vmax_v] 0.5] [close_to [vmax_figure $out vmin_v] -0.1]
} -result {0 1 1}

test vmin-fail-pins-alone {-pins without -within fails} -body {
    lassign [vmax_run -pins pin [vmax_sim vmin_order_a]] status out
    list $status [string match {*-pins*needs*-within*} $out] [string match {*vmin_v*} $out]
} -result {1 1 0}

test vmin-fail-unknown-pin {a pin that is not in the file fails} -body {
    lassign [vmax_run -within x1 -pins {pin nopin} [vmax_sim vmin_order_a]] status out
    list $status [string match {*no node nopin*} $out] [string match {*vmin_v*} $out]
} -result {1 1 0}

test vmin-fail-no-instance {an instance with no node fails} -body {
    lassign [vmax_run -within x9 [vmax_sim vmin_order_a]] status out
    list $status [string match {*no node of instance x9*} $out]
} -result {1 1}

test vmax-fail-unknown-option {an unknown option fails} -body {
    lassign [vmax_run -inside x1 [vmax_sim vmin_order_a]] status out
    list $status [string match {*unknown argument*} $out]
} -result {1 1}

cleanupTests
