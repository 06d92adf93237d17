#!/usr/bin/env tclsh
set prog sparam.tcl
set usage "usage: tclsh scripts/sparam.tcl ?-band {LO HI}? ?-kband {LO HI}? ?-at F? ?FILE?"

source [file join [file dirname [info script]] wrdata.tcl]

# OPTIONS
lassign [parse_args $argv {band kband at} $usage] given file
set band  [parse_band -band  [expr {[dict exists $given band]  ? [dict get $given band]  : {3.1e9 7e9}}]]
set kband [parse_band -kband [expr {[dict exists $given kband] ? [dict get $given kband] : {1e8 2e10}}]]
set at    [number [expr {[dict exists $given at] ? [dict get $given at] : 5e9}] -at]
set file  [input_file $file sp.dat]

# TABLE
# f, then re and im of S11 S21 S12 S22
load_table $file {frequency s_1_1 s_1_1 s_2_1 s_2_1 s_1_2 s_1_2 s_2_2 s_2_2}

proc db {name f re im} {
    set p [expr {$re * $re + $im * $im}]
    if {$p == 0} {
        fail $::file "$name is exactly 0 at [format %.12g $f] Hz: no dB value"
    }
    expr {10 * log10($p)}
}

# BAND
lassign $band blo bhi
set s21min Inf; set s21max -Inf; set s11max -Inf; set s22max -Inf
foreach f [bandpoints $file "band (-band)" $blo $bhi] {
    lassign [row_at $f] r11 i11 r21 i21 r12 i12 r22 i22
    set g21 [db S21 $f $r21 $i21]
    set g11 [db S11 $f $r11 $i11]
    set g22 [db S22 $f $r22 $i22]
    if {$g21 < $s21min} { set s21min $g21 }
    if {$g21 > $s21max} { set s21max $g21 }
    if {$g11 > $s11max} { set s11max $g11 }
    if {$g22 > $s22max} { set s22max $g22 }
}

# STABILITY
lassign $kband klo khi
set kmin Inf; set dmax 0.0
foreach f [bandpoints $file "K band (-kband)" $klo $khi] {
    lassign [row_at $f] r11 i11 r21 i21 r12 i12 r22 i22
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

# SPOT FREQUENCY
need_covered $file -at $at
lassign [row_at $at] r11 i11 r21 i21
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
