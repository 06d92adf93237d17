#!/usr/bin/env tclsh
# nf.tcl: the noise figure of an ngspice .noise run.
#
#   tclsh scripts/nf.tcl ?-band {LO HI}? ?-at F? ?-rs OHM? ?-temp CELSIUS? ?FILE?
#
# FILE is what the bench deck writes after `noise v(out) vsrc dec ...` (vsrc
# in series with the source resistor), `setplot noise1`, wr_singlescale,
# wr_vecnames and `wrdata nf.dat inoise_spectrum onoise_spectrum`: one header
# line
#   frequency inoise_spectrum onoise_spectrum
# then rows  f inoise onoise  (V/sqrt(Hz); inoise referred to the source
# EMF), f rising. FILE defaults to $SIGNOFF_DIR/nf.dat and -temp (the
# simulation temperature) to $SIGNOFF_TEMP; with neither, it fails: there is
# no silent default. -rs is the source resistance, 50 ohm unless given.
#
# Noise figure, IEEE, source at T0 = 290 K (architecture, "Benches: the
# names that the locked rows use"):
#   F = 1 + (inoise^2 - 4 k T Rs) / (4 k T0 Rs),  T the simulation
#   temperature in kelvin, k = 1.380649e-23 J/K.
# Prints nf_max_db and nf_min_db over -band (every grid point inside it plus
# both edges) and nf_5g_db at -at. Between grid points inoise^2 (so F) is
# interpolated linearly in frequency; the grid must cover the band.
#
# On any fault (missing, empty or garbled file, a negative noise density, a
# grid that does not cover the band, an F below 1, which no passive source at
# T can give and which means -rs or -temp does not match the deck, a bad or
# missing option) it prints one line on stderr naming the file and the
# fault, prints no figure, and exits 1. See scripts/README.md.

set prog nf.tcl
set usage "usage: tclsh scripts/nf.tcl ?-band {LO HI}? ?-at F? ?-rs OHM? ?-temp CELSIUS? ?FILE?"

set k_boltzmann 1.380649e-23
set T0 290.0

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
    if {abs($x) > 1.7976931348623157e308} {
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
set band {3.1e9 7e9}
set at   5e9
set rs   50
set file ""
set i 0
while {$i < [llength $argv]} {
    set a [lindex $argv $i]
    switch -- $a {
        -band - -at - -rs - -temp {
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
if {[info exists val(band)]} { set band $val(band) }
if {[info exists val(at)]}   { set at   $val(at) }
if {[info exists val(rs)]}   { set rs   $val(rs) }
set band [parse_band -band $band]
set at   [number $at -at]
set rs   [number $rs -rs]
if {$rs <= 0} { fail -rs "source resistance must be positive, got $rs" }
if {[info exists val(temp)]} {
    set temp [number $val(temp) -temp]
} elseif {[info exists env(SIGNOFF_TEMP)] && $env(SIGNOFF_TEMP) ne ""} {
    set temp [number $env(SIGNOFF_TEMP) SIGNOFF_TEMP]
} else {
    fail "no temperature" "give -temp CELSIUS or set SIGNOFF_TEMP (the simulation temperature)"
}
set T [expr {$temp + 273.15}]
if {$T <= 0} { fail -temp "$temp C is below absolute zero" }
if {$file eq ""} {
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
        fail "no input" "no FILE given and SIGNOFF_DIR is not set"
    }
    set file [file join $env(SIGNOFF_DIR) nf.dat]
}

# --- read the table -------------------------------------------------------
set header {frequency inoise_spectrum onoise_spectrum}
set ncol [llength $header]
if {![file exists $file]} { fail $file "no such file" }
if {[catch {open $file r} fd]} { fail $file "cannot be read: $fd" }
set text [read $fd]
close $fd
if {[string trim $text] eq ""} { fail $file "empty file" }

set freqs {}
set in2 {}     ;# inoise^2, V^2/Hz at the source EMF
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
    lassign $row f vin vout
    if {$f <= 0} { fail $file [format "line %d: frequency %.12g Hz is not positive" $lineno $f] }
    if {[llength $freqs] && $f <= [lindex $freqs end]} {
        fail $file [format "line %d: frequencies not rising (%.12g Hz after %.12g Hz)" $lineno $f [lindex $freqs end]]
    }
    if {$vin < 0 || $vout < 0} {
        fail $file "line $lineno: negative noise density"
    }
    lappend freqs $f
    lappend in2 [expr {$vin * $vin}]
}
if {[llength $freqs] == 0} { fail $file "header without rows" }

# --- interpolation --------------------------------------------------------
# A band edge may lie outside the grid by the file's own rounding (13
# significant digits) and no more: it is then taken at the grid's end.
set fmin [lindex $freqs 0]
set fmax [lindex $freqs end]
proc covered {f} {
    expr {$f >= $::fmin * (1 - 1e-9) && $f <= $::fmax * (1 + 1e-9)}
}

# inoise^2 at frequency f, linear in frequency between grid points.
proc in2at {f} {
    if {$f <= $::fmin} { return [lindex $::in2 0] }
    if {$f >= $::fmax} { return [lindex $::in2 end] }
    set lo 0
    set hi [expr {[llength $::freqs] - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $::freqs $mid] <= $f} { set lo $mid } else { set hi $mid }
    }
    set f0 [lindex $::freqs $lo]
    set f1 [lindex $::freqs $hi]
    set a  [lindex $::in2 $lo]
    set b  [lindex $::in2 $hi]
    expr {$a + ($f - $f0) / ($f1 - $f0) * ($b - $a)}
}

# Noise figure in dB from inoise^2 at frequency f.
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

# --- figures --------------------------------------------------------------
lassign $band blo bhi
foreach edge [list $blo $bhi] {
    if {![covered $edge]} {
        fail $file "band (-band) [format %g $blo] to [format %g $bhi] Hz not covered: the grid runs from [format %.12g $fmin] to [format %.12g $fmax] Hz"
    }
}
set pts [list $blo]
foreach f $freqs { if {$f > $blo && $f < $bhi} { lappend pts $f } }
lappend pts $bhi
set nfmax -Inf; set nfmin Inf
foreach f $pts {
    set n [nfdb $f [in2at $f]]
    if {$n > $nfmax} { set nfmax $n }
    if {$n < $nfmin} { set nfmin $n }
}
if {![covered $at]} {
    fail $file "-at [format %g $at] Hz not covered: the grid runs from [format %.12g $fmin] to [format %.12g $fmax] Hz"
}
set nfat [nfdb $at [in2at $at]]

# Every figure is computed before the first is printed.
puts [format "nf_max_db = %.6f" $nfmax]
puts [format "nf_min_db = %.6f" $nfmin]
puts [format "nf_5g_db = %.6f"  $nfat]
