#!/usr/bin/env tclsh
# sparam.tcl: the two-port figures of an ngspice S-parameter run.
#
#   tclsh scripts/sparam.tcl ?-band {LO HI}? ?-kband {LO HI}? ?-at F? ?FILE?
#
# FILE is what the bench deck writes after `sp dec ...`, with wr_singlescale,
# wr_vecnames and `wrdata sp.dat s_1_1 s_2_1 s_1_2 s_2_2`: one header line
#   frequency s_1_1 s_1_1 s_2_1 s_2_1 s_1_2 s_1_2 s_2_2 s_2_2
# then rows  f re11 im11 re21 im21 re12 im12 re22 im22, f rising.
# Without FILE it reads $SIGNOFF_DIR/sp.dat; with neither it fails.
#
# Prints, one `name = value` a line:
#   s21_min_db s21_max_db s21_ripple_db s11_max_db s22_max_db   over -band
#   k_min delta_max                                             over -kband
#   s21_5g_db                                                   at -at
# Over a band: every grid point inside it plus both band edges, the edges
# interpolated linearly in frequency on the complex S-parameters; the file's
# grid must cover the band. Rollett K = (1 - |S11|^2 - |S22|^2 + |D|^2) /
# (2 |S12 S21|), D = S11 S22 - S12 S21.
#
# On any fault (missing, empty or garbled file, a grid that does not cover a
# band, S12 S21 = 0 where K is needed, an S-parameter of exactly 0 where its dB
# is needed, a bad option) it prints one line on stderr naming the file and the
# fault, prints no figure, and exits 1. See scripts/README.md.

set prog sparam.tcl
set usage "usage: tclsh scripts/sparam.tcl ?-band {LO HI}? ?-kband {LO HI}? ?-at F? ?FILE?"

# One line on stderr, nothing on stdout, exit 1.
proc fail {where msg} {
    puts stderr "$::prog: $where: $msg"
    exit 1
}

# A number as ngspice's wrdata writes it: decimal, optional exponent, finite.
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

# --- options --------------------------------------------------------------
set band  {3.1e9 7e9}
set kband {1e8 2e10}
set at    5e9
set file  ""
set i 0
while {$i < [llength $argv]} {
    set a [lindex $argv $i]
    switch -- $a {
        -band - -kband - -at {
            if {$i + 1 >= [llength $argv]} { fail $a "needs a value; $usage" }
            set val([string range $a 1 end]) [lindex $argv [incr i]]
        }
        default {
            if {[string match -* $a] || $file ne ""} { fail $a "unknown argument; $usage" }
            set file $a
        }
    }
    incr i
}
if {[info exists val(band)]}  { set band  $val(band) }
if {[info exists val(kband)]} { set kband $val(kband) }
if {[info exists val(at)]}    { set at    $val(at) }
set band  [parse_band -band $band]
set kband [parse_band -kband $kband]
set at    [number $at -at]
if {$file eq ""} {
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
        fail "no input" "no FILE given and SIGNOFF_DIR is not set"
    }
    set file [file join $env(SIGNOFF_DIR) sp.dat]
}

# --- read the table -------------------------------------------------------
set header {frequency s_1_1 s_1_1 s_2_1 s_2_1 s_1_2 s_1_2 s_2_2 s_2_2}
set ncol [llength $header]
if {![file exists $file]} { fail $file "no such file" }
if {[catch {open $file r} fd]} { fail $file "cannot be read: $fd" }
set text [read $fd]
close $fd
if {[string trim $text] eq ""} { fail $file "empty file" }

set freqs {}
set rows {}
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
    if {[llength $freqs] && $f <= [lindex $freqs end]} {
        fail $file [format "line %d: frequencies not rising (%.12g Hz after %.12g Hz)" $lineno $f [lindex $freqs end]]
    }
    lappend freqs $f
    lappend rows [lrange $row 1 end]
}
if {[llength $rows] == 0} { fail $file "header without rows" }

# --- interpolation --------------------------------------------------------
# A band edge may lie outside the grid by the file's own rounding (13
# significant digits) and no more: it is then taken at the grid's end.
set fmin [lindex $freqs 0]
set fmax [lindex $freqs end]
proc covered {f} {
    expr {$f >= $::fmin * (1 - 1e-9) && $f <= $::fmax * (1 + 1e-9)}
}

# The 8 reals (re11 im11 re21 im21 re12 im12 re22 im22) at frequency f,
# linear in frequency between the two grid points around it.
proc sat {f} {
    set n [llength $::freqs]
    if {$f <= $::fmin} { return [lindex $::rows 0] }
    if {$f >= $::fmax} { return [lindex $::rows end] }
    set lo 0
    set hi [expr {$n - 1}]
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

# Frequencies of a band: its two edges and every grid point strictly inside.
proc bandpoints {what lo hi} {
    if {![covered $lo] || ![covered $hi]} {
        fail $::file "$what [format %g $lo] to [format %g $hi] Hz not covered: the grid runs from [format %.12g $::fmin] to [format %.12g $::fmax] Hz"
    }
    set pts [list $lo]
    foreach f $::freqs {
        if {$f > $lo && $f < $hi} { lappend pts $f }
    }
    lappend pts $hi
    return $pts
}

proc db {name f re im} {
    set p [expr {$re * $re + $im * $im}]
    if {$p == 0} {
        fail $::file "$name is exactly 0 at [format %.12g $f] Hz: no dB value"
    }
    expr {10 * log10($p)}
}

# --- figures over the band ------------------------------------------------
lassign $band blo bhi
set s21min Inf; set s21max -Inf; set s11max -Inf; set s22max -Inf
foreach f [bandpoints "band (-band)" $blo $bhi] {
    lassign [sat $f] r11 i11 r21 i21 r12 i12 r22 i22
    set g21 [db S21 $f $r21 $i21]
    set g11 [db S11 $f $r11 $i11]
    set g22 [db S22 $f $r22 $i22]
    if {$g21 < $s21min} { set s21min $g21 }
    if {$g21 > $s21max} { set s21max $g21 }
    if {$g11 > $s11max} { set s11max $g11 }
    if {$g22 > $s22max} { set s22max $g22 }
}

# --- stability over the K band --------------------------------------------
lassign $kband klo khi
set kmin Inf; set dmax 0.0
foreach f [bandpoints "K band (-kband)" $klo $khi] {
    lassign [sat $f] r11 i11 r21 i21 r12 i12 r22 i22
    # D = S11 S22 - S12 S21
    set dre [expr {($r11*$r22 - $i11*$i22) - ($r12*$r21 - $i12*$i21)}]
    set dim [expr {($r11*$i22 + $i11*$r22) - ($r12*$i21 + $i12*$r21)}]
    set d2  [expr {$dre*$dre + $dim*$dim}]
    # |S12 S21|
    set p   [expr {hypot($r12*$r21 - $i12*$i21, $r12*$i21 + $i12*$r21)}]
    if {$p == 0} {
        fail $file "S12*S21 is 0 at [format %.12g $f] Hz: Rollett K is undefined"
    }
    set k [expr {(1 - ($r11*$r11 + $i11*$i11) - ($r22*$r22 + $i22*$i22) + $d2) / (2 * $p)}]
    if {$k < $kmin} { set kmin $k }
    if {sqrt($d2) > $dmax} { set dmax [expr {sqrt($d2)}] }
}

# --- the spot frequency ---------------------------------------------------
if {![covered $at]} {
    fail $file "-at [format %g $at] Hz not covered: the grid runs from [format %.12g $fmin] to [format %.12g $fmax] Hz"
}
lassign [sat $at] r11 i11 r21 i21
set s21at [db S21 $at $r21 $i21]

# Every figure is computed before the first is printed.
puts [format "s21_min_db = %.6f"    $s21min]
puts [format "s21_max_db = %.6f"    $s21max]
puts [format "s21_ripple_db = %.6f" [expr {$s21max - $s21min}]]
puts [format "s11_max_db = %.6f"    $s11max]
puts [format "s22_max_db = %.6f"    $s22max]
puts [format "k_min = %.6f"         $kmin]
puts [format "delta_max = %.6f"     $dmax]
puts [format "s21_5g_db = %.6f"     $s21at]
