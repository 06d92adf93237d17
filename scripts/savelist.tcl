set prog savelist

proc fail {where msg} {
    puts stderr "$::prog: $where: $msg"
    exit 1
}

# ARGUMENTS
set usage "usage: savelist.tcl NAMES.raw OUT.cmd ?-also VECTOR ...? -- ANALYSIS ..."
if {[llength $argv] < 3} { fail arguments $usage }
set path [lindex $argv 0]
set target [lindex $argv 1]
set also {}
set analysis {}
set rest [lrange $argv 2 end]
while {[llength $rest]} {
    set word [lindex $rest 0]
    if {$word eq "-also" && [llength $rest] >= 2} {
        lappend also [lindex $rest 1]
        set rest [lrange $rest 2 end]
    } elseif {$word eq "--"} {
        set analysis [lrange $rest 1 end]
        break
    } else {
        fail $word "unknown option; $usage"
    }
}
if {![llength $analysis]} { fail arguments "no analysis after --" }

# NAMES
# node voltages only; a compiled model's DEVICE#... unknowns would make the
# extracted core's transient several GB
if {![file exists $path]} { fail $path "no such file" }
if {[catch {open $path r} fh]} { fail $path "cannot be read: $fh" }
set count -1
set names {}
set inside 0
while {[gets $fh line] >= 0} {
    if {[regexp {^No\. Variables:\s*(\S+)\s*$} $line -> value]} {
        if {![string is integer -strict $value] || $value < 1} {
            fail $path "a garbled variable count: $line"
        }
        set count $value
        continue
    }
    if {$line eq "Variables:"} { set inside 1; continue }
    if {$line eq "Values:"} { set inside 0; break }
    if {$line eq "Binary:"} { fail $path "a binary raw file; the deck writes an ASCII one" }
    if {!$inside} continue
    set words [regexp -inline -all {\S+} $line]
    if {[llength $words] != 3 || ![string is integer -strict [lindex $words 0]]} {
        fail $path "a garbled variable line: $line"
    }
    lassign $words index name type
    incr seen
    if {$type eq "voltage" && [string first "#" $name] < 0} {
        lappend names $name
    }
}
close $fh
if {$count < 0} { fail $path "no variable count" }
if {![info exists seen] || $seen != $count} {
    fail $path "the header lists [expr {[info exists seen] ? $seen : 0}] variables, not $count"
}
if {![llength $names]} { fail $path "no node voltage" }

# SCRIPT
# A save list only holds in an analysis that the same script runs.
set out "*ng_script\n"
for {set i 0} {$i < [llength $names]} {incr i 10} {
    append out "save [join [lrange $names $i [expr {$i + 9}]]]\n"
}
if {[llength $also]} { append out "save [join $also]\n" }
append out "[join $analysis]\n"
file delete -force $target
if {[catch {open $target w} fh]} { fail $target "cannot be written: $fh" }
puts -nonewline $fh $out
close $fh
