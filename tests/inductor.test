# ind.dat as a dict: nH -> {re im}
proc ind_impedances {} {
    set dir [ankra::spice ind_q.sp inductor-q ind.dat]
    set fd [open [file join $dir ind.dat] r]
    set lines [split [string trim [read $fd]] \n]
    close $fd
    set head [regexp -all -inline {\S+} [lindex $lines 0]]
    set want {frequency v(n05) v(n05) v(n16) v(n16) v(n15n) v(n15n)}
    if {$head ne $want} { error "ind.dat header '$head', expected '$want'" }
    if {[llength $lines] != 2} { error "ind.dat: expected one row, got [expr {[llength $lines] - 1}]" }
    set row [regexp -all -inline {\S+} [lindex $lines 1]]
    if {[llength $row] != 7} { error "ind.dat: row of [llength $row] columns" }
    foreach x $row {
        if {![string is double -strict $x]} { error "ind.dat: garbled value '$x'" }
    }
    lassign $row f r05 i05 r16 i16 r15 i15
    if {abs($f - 1e10) > 1} { error "ind.dat: frequency $f, expected 1e10" }
    return [dict create 0.5 [list $r05 $i05] 1.6 [list $r16 $i16] 15 [list $r15 $i15]]
}

# Per nH at 10 GHz: R_S = 1 ohm, R_P = 747 ohm, X = 62.8319 ohm,
# Z = R_P (R_S + jX)/(R_P + R_S + jX) = 6.22554 + 62.2249j ohm,
# Q = X/(R_S + (R_S^2 + X^2)/R_P) = 9.99510. Every element scales with L, so
# Q does not. CP's 1e-21 F is 6e-11 S against 1e-3 S at 15 nH.

test inductor-q {Q(10 GHz) = 10 +- 0.2 and Z = L times the per-nH hand value, for 0.5, 1.6 and 15 nH} -body {
    set bad {}
    dict for {lnh z} [ind_impedances] {
        lassign $z re im
        set q [expr {$im / $re}]
        # Q = 10 +- 0.2 at 10 GHz (hand value 9.99510)
        if {abs($q - 10.0) > 0.2} { lappend bad "L = $lnh nH: Q = $q, expected 10 +- 0.2" }
        # The model's own figure, to 1e-4: a Q that held only by chance shows here.
        if {abs($q - 9.99510) > 1e-4} { lappend bad "L = $lnh nH: Q = $q, hand value 9.99510" }
        # Im Z = 62.2249 ohm per nH, Re Z = 6.22554 ohm per nH (to 1e-4
        # relative): catches an L, R_S or R_P off by a unit or a factor.
        set im_hand [expr {62.22491 * $lnh}]
        set re_hand [expr {6.225543 * $lnh}]
        if {abs($im / $im_hand - 1) > 1e-4} { lappend bad "L = $lnh nH: Im Z = $im, hand value $im_hand" }
        if {abs($re / $re_hand - 1) > 1e-4} { lappend bad "L = $lnh nH: Re Z = $re, hand value $re_hand" }
    }
    set bad
} -result {}

cleanupTests
