proc fail {where msg} {
    puts stderr "$::prog: $where: $msg"
    exit 1
}

# FILE, or tran.raw in the run folder $SIGNOFF_DIR
proc raw_path {file} {
    if {$file ne ""} { return $file }
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        fail "no input" "no FILE given and SIGNOFF_DIR is not set"
    }
    return [file join $::env(SIGNOFF_DIR) tran.raw]
}

# Reads the header up to "Binary:"; returns a dict of path, channel, nvars,
# npoints, vars ({index name type} each) and next, the next point
proc raw_open {path} {
    if {![file exists $path]} { fail $path "no such file (did the transient run?)" }
    if {[file size $path] == 0} { fail $path "empty file" }
    if {[catch {open $path rb} fh]} { fail $path "cannot be read: $fh" }
    set raw [dict create path $path channel $fh next 0]
    set vars {}
    set invars 0
    while {[gets $fh line] >= 0} {
        if {$line eq "Binary:"} {
            foreach key {nvars npoints} what {variables points} {
                if {![dict exists $raw $key]} { fail $path "the header has no count of $what" }
            }
            if {[llength $vars] != [dict get $raw nvars]} {
                fail $path "the header lists [llength $vars] variables, not [dict get $raw nvars]"
            }
            if {[lindex $vars 0 2] ne "time"} {
                fail $path "the first variable is not time; a transient raw file is expected"
            }
            dict set raw vars $vars
            return $raw
        }
        if {$line eq "Values:"} { fail $path "an ASCII raw file; the bench writes a binary one" }
        if {$invars} {
            set words [regexp -inline -all {\S+} $line]
            if {[llength $words] < 3 || ![string is integer -strict [lindex $words 0]]
                    || [lindex $words 0] != [llength $vars]} {
                fail $path "a garbled variable line: $line"
            }
            lappend vars [list [lindex $words 0] [lindex $words 1] [lrange $words 2 end]]
            continue
        }
        switch -regexp -matchvar m -- $line {
            {^Flags:\s*(.*)$} {
                if {[string trim [lindex $m 1]] ne "real"} {
                    fail $path "flags '[lindex $m 1]'; a transient raw file is real"
                }
            }
            {^No\. Variables:\s*(\S+)\s*$} {
                if {![string is integer -strict [lindex $m 1]] || [lindex $m 1] < 2} {
                    fail $path "a garbled variable count: $line"
                }
                dict set raw nvars [lindex $m 1]
            }
            {^No\. Points:\s*(\S+)\s*$} {
                if {![string is integer -strict [lindex $m 1]] || [lindex $m 1] < 1} {
                    fail $path "a garbled or zero point count: $line"
                }
                dict set raw npoints [lindex $m 1]
            }
            {^Variables:\s*$} {
                set invars 1
            }
        }
    }
    fail $path "no 'Binary:' line; the file is empty, truncated or not an ngspice raw file"
}

# next point, every variable
proc raw_point {rawvar} {
    upvar 1 $rawvar raw
    set n [dict get $raw nvars]
    set p [dict get $raw next]
    set chunk [read [dict get $raw channel] [expr {8 * $n}]]
    if {[string length $chunk] != 8 * $n} {
        fail [dict get $raw path] "truncated at point $p of [dict get $raw npoints]"
    }
    binary scan $chunk q$n values
    dict set raw next [expr {$p + 1}]
    return $values
}

# no data may follow the last point
proc raw_close {rawvar} {
    upvar 1 $rawvar raw
    set fh [dict get $raw channel]
    if {[string length [read $fh 1]]} {
        fail [dict get $raw path] "more data than the header's [dict get $raw npoints] points"
    }
    close $fh
}

# index of the vector named exactly NAME
proc raw_index {raw name} {
    foreach v [dict get $raw vars] {
        if {[lindex $v 1] eq $name} { return [lindex $v 0] }
    }
    fail [dict get $raw path] "no vector $name"
}

proc finite {x} {
    expr {$x == $x && $x < Inf && $x > -Inf}
}

# every point: one list of values over time for each index in INDICES
proc raw_columns {rawvar indices} {
    upvar 1 $rawvar raw
    set n [dict get $raw nvars]
    set fh [dict get $raw channel]
    set npoints [dict get $raw npoints]
    set columns [lrepeat [llength $indices] {}]
    for {set p 0} {$p < $npoints} {incr p} {
        set chunk [read $fh [expr {8 * $n}]]
        if {[string length $chunk] != 8 * $n} {
            fail [dict get $raw path] "truncated at point $p of $npoints"
        }
        set k 0
        foreach i $indices {
            binary scan $chunk @[expr {8 * $i}]q x
            if {![finite $x]} {
                fail [dict get $raw path] "a value that is not a finite number at point $p"
            }
            lset columns $k end+1 $x
            incr k
        }
    }
    dict set raw next $npoints
    raw_close raw
    return $columns
}
