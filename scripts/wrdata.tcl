# one line on stderr, nothing on stdout
proc fail {where msg} {
    puts stderr "$::prog: $where: $msg"
    exit 1
}

# a finite decimal number, as wrdata writes it
proc number {tok where} {
    if {[regexp -nocase {^[-+]?(nan|inf|infinity)$} $tok]} {
        fail $where "value '$tok' is not finite"
    }
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $tok]} {
        fail $where "garbled value '$tok' (not a number)"
    }
    set x [expr {double($tok)}]
    if {$x != $x || abs($x) > 1.7976931348623157e308} {
        fail $where "value '$tok' is not finite"
    }
    return $x
}

proc parse_band {opt value} {
    if {[llength $value] != 2} {
        fail $opt "expected two frequencies {LO HI}, got '$value'"
    }
    lassign $value lo hi
    set lo [number $lo $opt]
    set hi [number $hi $opt]
    if {!($lo > 0 && $hi > $lo)} {
        fail $opt "needs 0 < LO < HI, got '$value'"
    }
    return [list $lo $hi]
}

# `-name value` options and at most one FILE; returns {values file}
proc parse_args {argv names usage} {
    set values [dict create]
    set file ""
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        if {[string index $a 0] eq "-" && [string range $a 1 end] in $names} {
            if {$i + 1 >= [llength $argv]} { fail $a "needs a value; $usage" }
            dict set values [string range $a 1 end] [lindex $argv [incr i]]
        } elseif {[string match -* $a] || $file ne ""} {
            fail $a "unknown argument; $usage"
        } else {
            set file $a
        }
    }
    return [list $values $file]
}

# FILE, or NAME in the run folder $SIGNOFF_DIR
proc input_file {file name} {
    if {$file ne ""} { return $file }
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        fail "no input" "no FILE given and SIGNOFF_DIR is not set"
    }
    return [file join $::env(SIGNOFF_DIR) $name]
}

# Reads a table whose header line is exactly HEADER, then rows of numbers
# with a rising positive frequency first. Fills ::freqs, ::rows (the other
# columns), ::linenos, ::fmin and ::fmax.
proc load_table {file header} {
    set ncol [llength $header]
    if {![file exists $file]} { fail $file "no such file" }
    if {[catch {open $file r} fd]} { fail $file "cannot be read: $fd" }
    set text [read $fd]
    close $fd
    if {[string trim $text] eq ""} { fail $file "empty file" }
    set ::freqs {}
    set ::rows {}
    set ::linenos {}
    set seen_header 0
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set tok [regexp -all -inline {\S+} $line]
        if {[llength $tok] == 0} continue    ;# blank lines carry nothing
        if {!$seen_header} {
            if {$tok ne $header} {
                if {[regexp {^[-+.0-9]} [lindex $tok 0]]} {
                    fail $file "line $lineno: no header line (the deck must set wr_vecnames); expected '$header'"
                }
                fail $file "line $lineno: header '[join $tok]', expected '$header'"
            }
            set seen_header 1
            continue
        }
        if {[llength $tok] < $ncol} {
            fail $file "line $lineno: truncated row: [llength $tok] columns, expected $ncol"
        }
        if {[llength $tok] > $ncol} {
            fail $file "line $lineno: malformed row: [llength $tok] columns, expected $ncol"
        }
        set row {}
        foreach t $tok { lappend row [number $t "$file: line $lineno"] }
        set f [lindex $row 0]
        if {$f <= 0} { fail $file [format "line %d: frequency %.12g Hz is not positive" $lineno $f] }
        if {[llength $::freqs] && $f <= [lindex $::freqs end]} {
            fail $file [format "line %d: frequencies not rising (%.12g Hz after %.12g Hz)" $lineno $f [lindex $::freqs end]]
        }
        lappend ::freqs $f
        lappend ::rows [lrange $row 1 end]
        lappend ::linenos $lineno
    }
    if {[llength $::rows] == 0} { fail $file "header without rows" }
    set ::fmin [lindex $::freqs 0]
    set ::fmax [lindex $::freqs end]
}

# A band edge may lie outside the grid by the file's 13-digit rounding and
# no more; it is then taken at the grid's end.
proc covered {f} {
    expr {$f >= $::fmin * (1 - 1e-9) && $f <= $::fmax * (1 + 1e-9)}
}

proc need_covered {file what f} {
    if {![covered $f]} {
        fail $file "$what [format %g $f] Hz not covered: the grid runs from [format %.12g $::fmin] to [format %.12g $::fmax] Hz"
    }
}

# row at f, linear between the grid points around it
proc row_at {f} {
    if {$f <= $::fmin} { return [lindex $::rows 0] }
    if {$f >= $::fmax} { return [lindex $::rows end] }
    set lo 0
    set hi [expr {[llength $::freqs] - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $::freqs $mid] <= $f} { set lo $mid } else { set hi $mid }
    }
    set f0 [lindex $::freqs $lo]
    set f1 [lindex $::freqs $hi]
    set t [expr {($f - $f0) / ($f1 - $f0)}]
    set out {}
    foreach a [lindex $::rows $lo] b [lindex $::rows $hi] {
        lappend out [expr {$a + $t * ($b - $a)}]
    }
    return $out
}

# band edges and every grid point strictly inside
proc bandpoints {file what lo hi} {
    if {![covered $lo] || ![covered $hi]} {
        fail $file "$what [format %g $lo] to [format %g $hi] Hz not covered: the grid runs from [format %.12g $::fmin] to [format %.12g $::fmax] Hz"
    }
    set pts [list $lo]
    foreach f $::freqs {
        if {$f > $lo && $f < $hi} { lappend pts $f }
    }
    lappend pts $hi
    return $pts
}
