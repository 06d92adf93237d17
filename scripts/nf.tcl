#!/usr/bin/env tclsh
set prog nf.tcl
set usage "usage: tclsh scripts/nf.tcl ?-band {LO HI}? ?-at F? ?-rs OHM? ?-temp CELSIUS? ?FILE?"

set k_boltzmann 1.380649e-23
set T0 290.0

source [file join [file dirname [info script]] wrdata.tcl]

# OPTIONS
lassign [parse_args $argv {band at rs temp} $usage] given file
set band [parse_band -band [expr {[dict exists $given band] ? [dict get $given band] : {3.1e9 7e9}}]]
set at   [number [expr {[dict exists $given at] ? [dict get $given at] : 5e9}] -at]
set rs   [number [expr {[dict exists $given rs] ? [dict get $given rs] : 50}] -rs]
if {$rs <= 0} { fail -rs "source resistance must be positive, got $rs" }
if {[dict exists $given temp]} {
    set temp [number [dict get $given temp] -temp]
} elseif {[info exists env(SIGNOFF_TEMP)] && $env(SIGNOFF_TEMP) ne ""} {
    set temp [number $env(SIGNOFF_TEMP) SIGNOFF_TEMP]
} else {
    fail "no temperature" "give -temp CELSIUS or set SIGNOFF_TEMP (the simulation temperature)"
}
set T [expr {$temp + 273.15}]
if {$T <= 0} { fail -temp "$temp C is below absolute zero" }
set file [input_file $file nf.dat]

# TABLE
# inoise^2 in V^2/Hz at the source EMF
load_table $file {frequency inoise_spectrum onoise_spectrum}
set in2 {}
foreach row $rows lineno $linenos {
    lassign $row vin vout
    if {$vin < 0 || $vout < 0} {
        fail $file "line $lineno: negative noise density"
    }
    lappend in2 [list [expr {$vin * $vin}]]
}
set rows $in2

# IEEE noise figure in dB, source at T0
proc nfdb {f v2} {
    set k $::k_boltzmann
    set F [expr {1 + ($v2 - 4*$k*$::T*$::rs) / (4*$k*$::T0*$::rs)}]
    # A passive source at T alone gives F = 1 exactly; below it by more than
    # rounding, -rs or -temp does not match the deck.
    if {$F < 1 - 1e-4} {
        fail $::file [format "F = %.6g < 1 at %.12g Hz: inoise is below the noise of %g ohm at %g C; -rs or -temp does not match the deck" $F $f $::rs $::temp]
    }
    expr {10 * log10($F)}
}

# FIGURES
lassign $band blo bhi
set pts [bandpoints $file "band (-band)" $blo $bhi]
set nfmax -Inf; set nfmin Inf
foreach f $pts {
    set n [nfdb $f [lindex [row_at $f] 0]]
    if {$n > $nfmax} { set nfmax $n }
    if {$n < $nfmin} { set nfmin $n }
}
need_covered $file -at $at
set nfat [nfdb $at [lindex [row_at $at] 0]]

# Every figure is computed before the first is printed.
puts [format "nf_max_db = %.6f" $nfmax]
puts [format "nf_min_db = %.6f" $nfmin]
puts [format "nf_5g_db = %.6f"  $nfat]
