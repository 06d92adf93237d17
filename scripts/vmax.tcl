set prog vmax.tcl
set usage "usage: tclsh scripts/vmax.tcl ?-within INSTANCE? ?-pins {NODE ...}? ?FILE?"
source [file join [file dirname [info script]] rawfile.tcl]

# OPTIONS
set within ""
set pins {}
set file ""
for {set i 0} {$i < [llength $argv]} {incr i} {
    set arg [lindex $argv $i]
    if {$arg in {-within -pins}} {
        if {$i + 1 >= [llength $argv]} { fail $arg "needs a value; $usage" }
        set [string range $arg 1 end] [string tolower [lindex $argv [incr i]]]
    } elseif {[string match -* $arg] || $file ne ""} {
        fail $arg "unknown argument; $usage"
    } else {
        set file $arg
    }
}
if {[llength $pins] && $within eq ""} { fail -pins "needs -within; $usage" }

# NODES
# The unknowns inside compiled (OSDI) devices (name#...) stay out. They are
# typed as voltages, but with the kit's RF model #bs and #bd hold its NQS
# states (-0.22 V at rest with every terminal at or above 0 V) and #di reads
# 0 V on a drain at 1 V. Saved device parameters (@...) stay out too.
set raw [raw_open [raw_path $file]]
set path [dict get $raw path]
set picked {}
set names {}
set found {}
foreach var [dict get $raw vars] {
    lassign $var index name type
    if {$type ne "voltage"} continue
    if {![regexp {^v\((.*)\)$} $name -> node]} { set node $name }
    if {[string first # $node] >= 0} continue
    if {[string index $node 0] eq "@"} continue
    if {$within ne ""} {
        set node [string tolower $node]
        if {$node in $pins} {
            lappend found $node
        } elseif {![string match "$within.*" $node]} {
            continue
        }
    }
    lappend picked $index
    lappend names $name
}
if {![llength $picked]} {
    if {$within ne ""} { fail $path "no node of instance $within" }
    fail $path "no voltage vector"
}
foreach pin $pins {
    if {$pin ni $found} { fail $path "no node $pin (named in -pins)" }
}

# HIGHEST AND LEAST
set top -Inf
set bottom Inf
set npoints [dict get $raw npoints]
for {set p 0} {$p < $npoints} {incr p} {
    set values [raw_point raw]
    set some [lmap i $picked {lindex $values $i}]
    if {[catch {tcl::mathfunc::max {*}$some} high] || [catch {tcl::mathfunc::min {*}$some} low]
            || ![finite $high] || ![finite $low]} {
        fail $path "a value that is not a finite number at point $p"
    }
    if {$high > $top} {
        set top $high
        set where_top "[lindex $names [lsearch -exact -real $some $high]], [format %.9g [lindex $values 0]] s"
    }
    if {$low < $bottom} {
        set bottom $low
        set where_bottom "[lindex $names [lsearch -exact -real $some $low]], [format %.9g [lindex $values 0]] s"
    }
}
raw_close raw

puts [format "vmax_v = %.6g" $top]
puts [format "vmin_v = %.6g" $bottom]
puts "vmax at node $where_top"
puts "vmin at node $where_bottom"
