set prog netcaps.tcl
set usage "usage: tclsh scripts/netcaps.tcl -cell NAME SCHEMATIC EXTRACTED OUT"

proc fail {where msg} {
    puts stderr "$::prog: $where: $msg"
    exit 1
}

# OPTIONS
set cell ""
set files {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set arg [lindex $argv $i]
    if {$arg eq "-cell"} {
        if {$i + 1 >= [llength $argv]} { fail $arg "needs a value; $usage" }
        set cell [string tolower [lindex $argv [incr i]]]
    } elseif {[string match -* $arg]} {
        fail $arg "unknown argument; $usage"
    } else {
        lappend files $arg
    }
}
if {$cell eq "" || [llength $files] != 3} { fail "arguments" $usage }
lassign $files schematic extracted out

# SPICE LINES
# continuations joined, comments and blank lines dropped
proc cards {path} {
    if {![file exists $path]} { fail $path "no such file" }
    if {[catch {open $path r} fd]} { fail $path "cannot be read: $fd" }
    set text [read $fd]
    close $fd
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} { fail $path "a continuation line with nothing to continue" }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# {before body after} around `.subckt CELL` ... `.ends`
proc subckt {lines cell path} {
    set start -1
    for {set k 0} {$k < [llength $lines]} {incr k} {
        set words [regexp -all -inline {\S+} [string tolower [lindex $lines $k]]]
        if {$start < 0 && [lindex $words 0] eq ".subckt" && [lindex $words 1] eq $cell} {
            set start $k
        } elseif {$start >= 0 && [lindex $words 0] eq ".subckt"} {
            fail $path "a .subckt inside $cell"
        } elseif {$start >= 0 && [lindex $words 0] eq ".ends"} {
            return [list [lrange $lines 0 [expr {$start - 1}]] \
                         [lrange $lines $start $k] [lrange $lines [expr {$k + 1}] end]]
        }
    }
    if {$start < 0} { fail $path "no subcircuit $cell" }
    fail $path "subcircuit $cell has no .ends"
}

# SPICE number with scale suffix, in farads
proc farads {text where} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^(?:c=)?([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?f?$} $text -> number suffix]} {
        fail $where "a capacitance that is not a number: '$text'"
    }
    set value [expr {double($number)}]
    if {$suffix ne ""} { set value [expr {$value * [dict get $scale [string tolower $suffix]]}] }
    if {$value < 0} { fail $where "a negative capacitance: '$text'" }
    return $value
}

# ports and every node the elements touch
proc nets {body} {
    set nets [lrange [regexp -all -inline {\S+} [string tolower [lindex $body 0]]] 2 end]
    foreach line [lrange $body 1 end-1] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set plain {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} break
            lappend plain $word
        }
        switch -- [string index [lindex $words 0] 0] {
            x { set nodes [lrange $plain 0 end-1] }
            m { set nodes [lrange $plain 0 3] }
            q { set nodes [lrange $plain 0 2] }
            default { set nodes [lrange $plain 0 1] }
        }
        lappend nets {*}$nodes
    }
    lsort -unique [lsearch -all -inline -not -exact $nets params:]
}

# READ
set schematic_body [lindex [subckt [cards $schematic] $cell $schematic] 1]
lassign [subckt [cards $extracted] $cell $extracted] before drawn_body after
set ports_schematic [lrange [regexp -all -inline {\S+} [string tolower [lindex $schematic_body 0]]] 2 end]
set ports_drawn [lrange [regexp -all -inline {\S+} [string tolower [lindex $drawn_body 0]]] 2 end]
if {$ports_schematic ne $ports_drawn} {
    fail $extracted "ports of $cell are '$ports_drawn', the schematic's '$ports_schematic'"
}

# MAP
# A wiring capacitor is taken when both its nets are the schematic's or
# ground. One that touches a net found only in the layout is left out and
# counted. An undrawn cell is given as its schematic and adds nothing.
proc plain {body} {
    lmap line $body { join [regexp -all -inline {\S+} [string tolower $line]] }
}
set known [nets $schematic_body]
lappend known 0
set taken {}
set left 0
set c_taken 0.0
set c_left 0.0
set drawn_lines [lrange $drawn_body 1 end-1]
if {[plain $drawn_body] eq [plain $schematic_body]} { set drawn_lines {} }
foreach line $drawn_lines {
    set words [regexp -all -inline {\S+} $line]
    if {![string match -nocase c* [lindex $words 0]]} continue
    if {[llength $words] < 4} { fail $extracted "a capacitor line with too few fields: $line" }
    lassign $words name a b value
    set c [farads $value "$extracted: $name"]
    set a [string tolower $a]
    set b [string tolower $b]
    if {$a in $known && $b in $known} {
        lappend taken "cwire[expr {[llength $taken] + 1}] $a $b [format %.9g $c]"
        set c_taken [expr {$c_taken + $c}]
    } else {
        incr left
        set c_left [expr {$c_left + $c}]
    }
}

# WRITE
if {[catch {open $out w} fd]} { fail $out "cannot be written: $fd" }
foreach line $before { puts $fd $line }
foreach line $after { puts $fd $line }
foreach line [lrange $schematic_body 0 end-1] { puts $fd $line }
foreach line $taken { puts $fd $line }
puts $fd [lindex $schematic_body end]
close $fd

puts "caps_taken = [llength $taken]"
puts "caps_left = $left"
puts [format "c_taken_ff = %.6g" [expr {1e15 * $c_taken}]]
puts [format "c_left_ff = %.6g" [expr {1e15 * $c_left}]]
