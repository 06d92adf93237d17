# vmax.tcl: the highest node voltage over a whole transient run.
#
#   tclsh scripts/vmax.tcl ?FILE?
#
# Reads an ngspice binary raw file (the deck's `write tran.raw`; FILE
# defaults to $SIGNOFF_DIR/tran.raw) and prints
#   vmax_v = <the largest value of any voltage vector at any time point>
#   vmax at node <its name>, <time> s
# Every node voltage counts: the top-level nets, every internal node of the
# cells and the device models' internal terminals (di, si, gp, bp, ...), and
# the bench's own nodes (which all stay at or below the supply). Branch
# currents do not, nor the state unknowns that the compiled (OSDI) device
# models add and ngspice types as voltages though they hold no node
# voltage: names ending in #intN, #noi, #flow(...) or #implicit_equation_N.
#
# It fails (exit 1, one line on stderr, no figure) on a missing or empty
# file, a header it can't read, a complex or ASCII raw file, no voltage
# vector, a truncated data part, and any value that is not a finite number.

proc fail {msg} {
    puts stderr "vmax.tcl: $msg"
    exit 1
}

proc rawfile {argv} {
    if {[llength $argv] > 1} {
        fail "usage: tclsh scripts/vmax.tcl ?FILE?"
    }
    if {[llength $argv] == 1} {
        return [lindex $argv 0]
    }
    if {![info exists ::env(SIGNOFF_DIR)]} {
        fail "no FILE given and SIGNOFF_DIR is not set"
    }
    return [file join $::env(SIGNOFF_DIR) tran.raw]
}

# Reads the header up to the line "Binary:". Returns a dict with nvars,
# npoints and the list of {index name type}.
proc header {fh path} {
    set info [dict create]
    set vars {}
    set invars 0
    while {[gets $fh line] >= 0} {
        if {$line eq "Binary:"} {
            foreach key {nvars npoints} {
                if {![dict exists $info $key]} {
                    fail "$path: the header has no count of [expr {$key eq "nvars" ? "variables" : "points"}]"
                }
            }
            if {[llength $vars] != [dict get $info nvars]} {
                fail "$path: the header lists [llength $vars] variables, not [dict get $info nvars]"
            }
            dict set info vars $vars
            return $info
        }
        if {$line eq "Values:"} {
            fail "$path: an ASCII raw file; the bench writes a binary one"
        }
        if {$invars} {
            set words [regexp -inline -all {\S+} $line]
            if {[llength $words] < 3 || ![string is integer -strict [lindex $words 0]]
                || [lindex $words 0] != [llength $vars]} {
                fail "$path: a garbled variable line: $line"
            }
            lappend vars [list [lindex $words 0] [lindex $words 1] [lrange $words 2 end]]
            continue
        }
        switch -regexp -matchvar m -- $line {
            {^Flags:\s*(.*)$} {
                if {[string trim [lindex $m 1]] ne "real"} {
                    fail "$path: flags '[lindex $m 1]'; a transient raw file is real"
                }
            }
            {^No\. Variables:\s*(\S+)\s*$} {
                if {![string is integer -strict [lindex $m 1]] || [lindex $m 1] < 2} {
                    fail "$path: a garbled variable count: $line"
                }
                dict set info nvars [lindex $m 1]
            }
            {^No\. Points:\s*(\S+)\s*$} {
                if {![string is integer -strict [lindex $m 1]] || [lindex $m 1] < 1} {
                    fail "$path: a garbled or zero point count: $line"
                }
                dict set info npoints [lindex $m 1]
            }
            {^Variables:\s*$} {
                set invars 1
            }
        }
    }
    fail "$path: no 'Binary:' line; the file is empty, truncated or not an ngspice raw file"
}

proc vmax {path} {
    if {![file exists $path]} {
        fail "$path: no such file (did the transient run?)"
    }
    if {[file size $path] == 0} {
        fail "$path: empty file"
    }
    set fh [open $path rb]
    set info [header $fh $path]
    set nvars [dict get $info nvars]
    set npoints [dict get $info npoints]
    set volts {}
    set names {}
    foreach v [dict get $info vars] {
        lassign $v index name type
        if {$type eq "voltage" && ![regexp {#(int[0-9]+|noi|flow\(.*\)|implicit_equation_[0-9]+)\)?$} $name]} {
            lappend volts $index
            lappend names $name
        }
    }
    if {![llength $volts]} {
        fail "$path: no voltage vector"
    }
    set width [expr {8 * $nvars}]
    set best -Inf
    set where ""
    for {set p 0} {$p < $npoints} {incr p} {
        set chunk [read $fh $width]
        if {[string length $chunk] != $width} {
            fail "$path: truncated at point $p of $npoints"
        }
        binary scan $chunk q$nvars values
        set picked [lmap i $volts {lindex $values $i}]
        if {[catch {tcl::mathfunc::max {*}$picked} top] || $top != $top || $top in {Inf -Inf}} {
            fail "$path: a value that is not a finite number at point $p"
        }
        if {$top > $best} {
            set best $top
            set k [lsearch -exact -real $picked $top]
            set where "[lindex $names $k], [lindex $values 0] s"
        }
    }
    if {[string length [read $fh 1]]} {
        fail "$path: more data than the header's $npoints points"
    }
    close $fh
    return [list $best $where]
}

lassign [vmax [rawfile $argv]] best where
puts [format "vmax_v = %.6g" $best]
puts "vmax at node $where"
