set prog merge_fingers

proc fail {where msg} {
    puts stderr "$::prog: $where: $msg"
    exit 1
}

proc slurp {path} {
    if {![file exists $path]} { fail $path "no such file" }
    if {[catch {open $path r} fh]} { fail $path "cannot be read: $fh" }
    set text [read $fh]
    close $fh
        return [regsub -all {\n\+} $text " "]
}

# SI number: 5u, 0.95p, 1e-6
proc si {text where} {
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?$} $text -> mant suffix]} {
        fail $where "not a number: $text"
    }
    set scale [dict create "" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6]
    return [expr {$mant * [dict get $scale [string tolower $suffix]]}]
}

proc is_mos {model} { regexp {^sg13_(lv|hv)_(nmos|pmos)$} $model }

# MOS line as a dict
proc mos {line where} {
    set words [regexp -inline -all {\S+} $line]
    if {[llength $words] < 6} { fail $where "a short device line: $line" }
    lassign $words name d g s b model
    set params {}
    foreach word [lrange $words 6 end] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $word -> key value]} {
            fail $where "a parameter that is not key=value: $word"
        }
        dict set params [string tolower $key] $value
    }
    foreach key {w l} {
        if {![dict exists $params $key]} { fail $where "no $key on $name" }
    }
    return [dict create name $name d $d g $g s $s b $b model $model params $params]
}

# parallel key, drain and source unordered
proc key {dev width} {
    set p [dict get $dev params]
    set l [si [dict get $p l] [dict get $dev name]]
    set pair [lsort [list [dict get $dev d] [dict get $dev s]]]
    return [list [dict get $dev model] [format %.4g $l] [format %.4g $width] \
        [dict get $dev g] [dict get $dev b] {*}$pair]
}

# SUBCIRCUITS
# name -> {header lines}
proc subckts {text path} {
    set result {}
    set current ""
    foreach line [split $text \n] {
        set trimmed [string trim $line]
        if {[regexp -nocase {^\.subckt\s+(\S+)} $trimmed -> name]} {
            set current [string tolower $name]
            dict set result $current [list $trimmed]
            continue
        }
        if {[regexp -nocase {^\.ends} $trimmed]} {
            if {$current eq ""} { fail $path ".ends outside a subcircuit" }
            set current ""
            continue
        }
        if {$current ne ""} {
            dict lappend result $current $trimmed
        }
    }
    if {$current ne ""} { fail $path "no .ends for $current" }
    return $result
}

# ARGUMENTS
if {[llength $argv] != 3} {
    fail arguments "usage: merge_fingers.tcl EXTRACTED.spice SCHEMATIC.spice OUT.spice"
}
lassign $argv extracted_path schematic_path out_path
set extracted [subckts [slurp $extracted_path] $extracted_path]
set schematic [subckts [slurp $schematic_path] $schematic_path]
if {![dict size $extracted]} { fail $extracted_path "no subcircuit" }

set out ""
dict for {cell lines} $extracted {
    if {![dict exists $schematic $cell]} {
        fail $schematic_path "no subcircuit $cell"
    }

    # SCHEMATIC INSTANCES BY KEY
    set wanted {}
    foreach line [lrange [dict get $schematic $cell] 1 end] {
        if {$line eq "" || [string match {[*.]*} $line]} continue
        set words [regexp -inline -all {\S+} $line]
        if {[llength $words] < 6 || ![is_mos [lindex $words 5]]} continue
        set dev [mos $line $schematic_path]
        set p [dict get $dev params]
        set ng [expr {[dict exists $p ng] ? [dict get $p ng] : 1}]
        if {![string is integer -strict $ng] || $ng < 1} {
            fail $schematic_path "ng of [dict get $dev name] is not a count: $ng"
        }
        dict set dev ng $ng
        set width [expr {[si [dict get $p w] $schematic_path] / $ng}]
        dict lappend wanted [key $dev $width] $dev
    }

    # EXTRACTED FINGERS BY KEY
    set fingers {}
    set spare {}
    set kept {}
    foreach line [lrange $lines 1 end] {
        set words [regexp -inline -all {\S+} $line]
        if {[llength $words] >= 6 && [is_mos [lindex $words 5]] && [string match -nocase x* $line]} {
            set dev [mos $line $extracted_path]
            set p [dict get $dev params]
            if {[dict exists $p ng] && [dict get $p ng] != 1} {
                fail $extracted_path "[dict get $dev name] has ng=[dict get $p ng]; one finger a device expected"
            }
            set k [key $dev [si [dict get $p w] $extracted_path]]
            if {[dict exists $wanted $k]} {
                dict lappend fingers $k $dev
            } else {
                dict lappend spare $k $dev
            }
            continue
        }
        lappend kept $line
    }

    # DEAL THE FINGERS OUT
    # The kit gives every instance its whole gate resistance, so the fingers
    # go back into the drawn instances, ng each, with their areas summed in
    # the schematic's orientation and shared by ng.
    set merged {}
    dict for {k devs} $wanted {
        set total 0
        foreach dev $devs { incr total [dict get $dev ng] }
        set have [expr {[dict exists $fingers $k] ? [llength [dict get $fingers $k]] : 0}]
        if {$have != $total} {
            fail $extracted_path "$cell: [join [lmap d $devs {dict get $d name}] {, }] want $total fingers, the layout has $have"
        }
        # sums in the schematic's orientation
        set drain [dict get [lindex $devs 0] d]
        set sums [dict create ad 0.0 as 0.0 pd 0.0 ps 0.0]
        set extra {}
        foreach finger [dict get $fingers $k] {
            set p [dict get $finger params]
            set flip [expr {[dict get $finger d] ne $drain}]
            foreach {here there} {ad as as ad pd ps ps pd} {
                if {![dict exists $p $here]} { fail $extracted_path "no $here on [dict get $finger name]" }
                set to [expr {$flip ? $there : $here}]
                dict set sums $to [expr {[dict get $sums $to] + [si [dict get $p $here] $extracted_path]}]
            }
            foreach {name value} $p {
                if {$name ni {w l ad as pd ps ng m rfmode}} { dict set extra $name $value }
            }
        }
        foreach dev $devs {
            set share [expr {double([dict get $dev ng]) / $total}]
            set p [dict get $dev params]
            set line "[dict get $dev name] [dict get $dev d] [dict get $dev g] [dict get $dev s] [dict get $dev b] [dict get $dev model]"
            append line " w=[dict get $p w] l=[dict get $p l] ng=[dict get $dev ng]"
            if {[dict exists $p rfmode]} { append line " rfmode=[dict get $p rfmode]" }
            foreach q {ad as pd ps} {
                append line [format " %s=%.6g" $q [expr {[dict get $sums $q] * $share}]]
            }
            dict for {name value} $extra { append line " $name=$value" }
            lappend merged $line
        }
    }

    # SPARE FINGERS
    # dummies: one device of all their fingers
    dict for {k devs} $spare {
        set first [lindex $devs 0]
        set sums [dict create ad 0.0 as 0.0 pd 0.0 ps 0.0]
        set width 0.0
        foreach finger $devs {
            set p [dict get $finger params]
            set flip [expr {[dict get $finger d] ne [dict get $first d]}]
            foreach {here there} {ad as as ad pd ps ps pd} {
                if {![dict exists $p $here]} { fail $extracted_path "no $here on [dict get $finger name]" }
                set to [expr {$flip ? $there : $here}]
                dict set sums $to [expr {[dict get $sums $to] + [si [dict get $p $here] $extracted_path]}]
            }
            set width [expr {$width + [si [dict get $p w] $extracted_path]}]
        }
        set p [dict get $first params]
        set line "[dict get $first name] [dict get $first d] [dict get $first g] [dict get $first s] [dict get $first b] [dict get $first model]"
        append line [format " w=%.6g l=%s ng=%d" $width [dict get $p l] [llength $devs]]
        foreach q {ad as pd ps} {
            append line [format " %s=%.6g" $q [dict get $sums $q]]
        }
        foreach {name value} $p {
            if {$name ni {w l ad as pd ps ng m}} { append line " $name=$value" }
        }
        lappend merged $line
    }

    # WRITE
    append out "[lindex $lines 0]\n"
    append out "* written by scripts/merge_fingers.tcl from $extracted_path: [llength $merged] transistors\n"
    foreach line $merged { append out "$line\n" }
    foreach line $kept { if {$line ne ""} { append out "$line\n" } }
    append out ".ends\n\n"
}

file mkdir [file dirname $out_path]
if {[catch {open $out_path w} fh]} { fail $out_path "cannot be written: $fh" }
puts -nonewline $fh $out
close $fh
