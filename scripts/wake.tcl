set prog wake.tcl
set usage "usage: tclsh scripts/wake.tcl ?-freq HZ? ?-cycles N? ?-settle S? ?-band DB? ?FILE?"
source [file join [file dirname [info script]] rawfile.tcl]

proc number {text where} {
    if {![string is double -strict $text] || ![finite $text]} {
        fail $where "not a finite number: '$text'"
    }
    expr {double($text)}
}

# OPTIONS
set freq 5e9
set cycles 10
set settle 1e-9
set band 0.5
set file ""
for {set i 0} {$i < [llength $argv]} {incr i} {
    set arg [lindex $argv $i]
    if {$arg in {-freq -cycles -settle -band}} {
        if {$i + 1 >= [llength $argv]} { fail $arg "needs a value; $usage" }
        set [string range $arg 1 end] [number [lindex $argv [incr i]] $arg]
    } elseif {[string match -* $arg] || $file ne ""} {
        fail $arg "unknown argument; $usage"
    } else {
        set file $arg
    }
}
if {$freq <= 0} { fail -freq "must be positive" }
if {$cycles < 1 || $cycles != round($cycles)} { fail -cycles "must be a whole number of cycles, 1 or more" }
if {$settle < 0} { fail -settle "must not be negative" }
if {$band <= 0} { fail -band "must be positive" }

# WAVEFORMS
set raw [raw_open [raw_path $file]]
set path [dict get $raw path]
set indices [list 0]
foreach name {v(rfout) v(emf) v(env) v(en) v(vdd)} {
    lappend indices [raw_index $raw $name]
}
lassign [raw_columns raw $indices] times out source envelope enable supply
set last [expr {[llength $times] - 1}]
if {$last < 1} { fail $path "fewer than two points" }

# EN RISING
# last upward crossing of half the supply; EN must still be high at the end
set en_edge ""
for {set k $last} {$k > 0} {incr k -1} {
    set before [expr {[lindex $enable [expr {$k - 1}]] - [lindex $supply [expr {$k - 1}]] / 2.0}]
    set after [expr {[lindex $enable $k] - [lindex $supply $k] / 2.0}]
    if {$after < 0 && $k == $last} { fail $path "v(en) is low at the end of the run" }
    if {$before < 0 && $after >= 0} {
        set t0 [lindex $times [expr {$k - 1}]]
        set t1 [lindex $times $k]
        set en_edge [expr {$t0 + ($t1 - $t0) * (0 - $before) / ($after - $before)}]
        break
    }
}
if {$en_edge eq ""} { fail $path "no rising edge of v(en) through half of v(vdd)" }

# STEADY TONE
# stretches where the envelope holds its final level
set level [lindex $envelope end]
if {$level <= 0} { fail $path "the tone is off at the end of the run (v(env) = $level)" }
set steady {}
set start ""
for {set k 0} {$k <= $last} {incr k} {
    set on [expr {abs([lindex $envelope $k] - $level) <= 1e-6 * $level}]
    if {$on && $start eq ""} { set start [lindex $times $k] }
    if {$start ne "" && (!$on || $k == $last)} {
        set stop [lindex $times [expr {$on ? $k : $k - 1}]]
        if {$stop > $start} { lappend steady [list $start $stop] }
        set start ""
    }
}

# Fourier amplitude of WAVE at -freq over [a, b], trapezoids with both ends
# interpolated
proc amplitude {wave a b} {
    set w [expr {2 * acos(-1) * $::freq}]
    set i [lsearch -bisect -real -increasing $::times $a]
    set ta [lindex $::times $i]
    set tb [lindex $::times [expr {$i + 1}]]
    set x [expr {[lindex $wave $i] + ([lindex $wave [expr {$i + 1}]] - [lindex $wave $i]) * ($a - $ta) / ($tb - $ta)}]
    set tp $a
    set cp [expr {$x * cos($w * $a)}]
    set sp [expr {$x * sin($w * $a)}]
    set re 0.0
    set im 0.0
    for {set k [expr {$i + 1}]} {1} {incr k} {
        set t [lindex $::times $k]
        if {$t >= $b} {
            set t0 [lindex $::times [expr {$k - 1}]]
            set x0 [lindex $wave [expr {$k - 1}]]
            set x [expr {$x0 + ([lindex $wave $k] - $x0) * ($b - $t0) / ($t - $t0)}]
            set t $b
        } else {
            set x [lindex $wave $k]
        }
        set c [expr {$x * cos($w * $t)}]
        set s [expr {$x * sin($w * $t)}]
        set re [expr {$re + ($c + $cp) * ($t - $tp) / 2}]
        set im [expr {$im + ($s + $sp) * ($t - $tp) / 2}]
        if {$t >= $b} break
        set tp $t
        set cp $c
        set sp $s
    }
    expr {2 * hypot($re, $im) / ($b - $a)}
}

# WINDOWS
# whole cycles on the source's cycle grid, at least -settle into each
# stretch; the gain is read against half the EMF
set period [expr {1.0 / $freq}]
set span [expr {$cycles * $period}]
set windows {}
foreach stretch $steady {
    lassign $stretch a b
    set here 0
    set m [expr {ceil(($a + $settle) / $period - 1e-6)}]
    while {($m * $period) + $span <= $b + 1e-6 * $period} {
        set s [expr {$m * $period}]
        set e [expr {$s + $span}]
        set first [lsearch -bisect -real -increasing $times $s]
        set count [expr {[lsearch -bisect -real -increasing $times $e] - $first}]
        if {$count < 8 * $cycles} {
            fail $path "$count time points in the window at $s s, fewer than 8 a cycle"
        }
        set vin [amplitude $source $s $e]
        if {$vin <= 0} { fail $path "no source tone in the window at $s s" }
        set vout [amplitude $out $s $e]
        if {$vout <= 0} { fail $path "no output tone in the window at $s s" }
        lappend windows [list [expr {$s + $span / 2}] $e [expr {20 * log10(2 * $vout / $vin)}]]
        set m [expr {$m + 1}]
        incr here
    }
}
if {!$here} { fail $path "no window of $cycles whole cycles with the tone steady at the end of the run" }
set final [lindex $windows end 2]

# FIGURE
# EN edge to the last entry into the band around the final gain,
# interpolated between the window centres on either side
set after {}
foreach window $windows {
    if {[lindex $window 1] > $en_edge} { lappend after $window }
}
if {[llength $after] < 1} { fail $path "no window after the EN edge at $en_edge s" }
set out_of_band -1
for {set k 0} {$k < [llength $after]} {incr k} {
    if {abs([lindex $after $k 2] - $final) > $band} { set out_of_band $k }
}
if {$out_of_band < 0} {
    set t_wake [expr {max(0.0, [lindex $after 0 0] - $en_edge)}]
} else {
    lassign [lindex $after $out_of_band] c0 -> g0
    lassign [lindex $after [expr {$out_of_band + 1}]] c1 -> g1
    set d0 [expr {abs($g0 - $final)}]
    set d1 [expr {abs($g1 - $final)}]
    set t_wake [expr {$c0 + ($c1 - $c0) * ($d0 - $band) / ($d0 - $d1) - $en_edge}]
}

puts [format "t_wake_ns = %.6g" [expr {1e9 * $t_wake}]]
