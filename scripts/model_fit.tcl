#!/usr/bin/env tclsh
# Usage: tclsh scripts/model_fit.tcl RUN_DIR PARAMS_FILE

set pi 3.14159265358979
set f_ref 5e9

# TOP LEVEL AS DRAWN
# The line, the inductors and the fixed wire and junction capacitors, as in
# spice/ankra.spice. The model bench compares the two, so a change there
# must be made here too.
set top {
    r_source  50
    r_load    50
    c_load    100e-15
    l_section 1.5e-9
    l_end     1.2e-9
    r_s_per_h 1e9
    r_p_per_h 747e9
    l_choke   13e-9
    c_choke   40e-15
}
# node, fixed capacitance, kit capacitor there
set node_caps {
    c_g0   70e-15 c851
    c_gtap 20e-15 c1042
    c_g4   30e-15 c995
    c_d0   30e-15 c851
    c_dtap 20e-15 c156
    c_d4   70e-15 c257
}
# series capacitor, its resistance's name, kit capacitor
set series_caps {
    c_block_in  r_block_in  c816
    c_block_out r_block_out c816
    c_vg        r_vg        c1154
    c_dterm     r_dterm     c816
}
set passive_columns {c816 c851 c1042 c995 c156 c257 c1154 term_in term_through}

# READING
# An ngspice wrdata table whose header is exactly HEADER; rows of finite
# numbers, the first column rising.
proc read_table {path header} {
    if {![file exists $path]} { error "$path: no such file" }
    set fd [open $path r]
    set text [read $fd]
    close $fd
    set rows {}
    set lineno 0
    set seen_header 0
    foreach line [split $text \n] {
        incr lineno
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} continue
        if {!$seen_header} {
            if {$fields ne $header} { error "$path: header '$fields', expected '$header'" }
            set seen_header 1
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "$path line $lineno: [llength $fields] columns, expected [llength $header]"
        }
        set row {}
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *n* $field]} {
                error "$path line $lineno: '$field' is not a number"
            }
            lappend row [expr {double($field)}]
        }
        if {[llength $rows] && [lindex $row 0] <= [lindex $rows end 0]} {
            error "$path line $lineno: first column not rising"
        }
        lappend rows $row
    }
    if {!$seen_header} { error "$path: empty" }
    if {![llength $rows]} { error "$path: header only" }
    return $rows
}

# the row at f_ref, columns after the first as complex pairs
proc pairs_at_ref {rows path} {
    foreach row $rows {
        if {abs([lindex $row 0] - $::f_ref) < 1.0} {
            set out {}
            foreach {re im} [lrange $row 1 end] { lappend out [list $re $im] }
            return $out
        }
    }
    error "$path: no row at [expr {$::f_ref / 1e9}] GHz"
}

proc c_inv {z} {
    lassign $z re im
    set d [expr {$re * $re + $im * $im}]
    if {$d == 0} { error "admittance of zero" }
    list [expr {$re / $d}] [expr {-$im / $d}]
}

# CELL
# Y at the taps into the model's lumped values at f_ref
proc cell_params {y11 y12 y21 y22} {
    set w [expr {2 * $::pi * $::f_ref}]
    lassign $y11 g11 b11
    lassign $y12 g12 b12
    lassign $y21 g21 b21
    lassign $y22 g22 b22
    dict create \
        g_in  $g11 c_in [expr {$b11 / $w}] \
        g_fb  $g12 c_fb [expr {-$b12 / $w}] \
        gm    [expr {hypot($g21, $b21)}] tau [expr {-atan2($b21, $g21) / $w}] \
        g_out $g22 c_out [expr {$b22 / $w}]
}

# COMPRESSION
# Fundamental phasor {re im} over whole cycles of a sampled tone, trapezoids
proc tone_phasor {samples freq t0 t1} {
    set w [expr {2 * $::pi * $freq}]
    set re 0.0
    set im 0.0
    set previous {}
    foreach sample $samples {
        lassign $sample t v
        if {$t < $t0 || $t > $t1} continue
        if {[llength $previous]} {
            lassign $previous tp vp
            set dt [expr {$t - $tp}]
            set re [expr {$re + 0.5 * $dt * ($v * cos($w * $t) + $vp * cos($w * $tp))}]
            set im [expr {$im - 0.5 * $dt * ($v * sin($w * $t) + $vp * sin($w * $tp))}]
        }
        set previous $sample
    }
    set span [expr {$t1 - $t0}]
    if {![llength $previous] || $span <= 0} { error "no samples between $t0 and $t1" }
    list [expr {2.0 / $span * $re}] [expr {2.0 / $span * $im}]
}

proc tone_amplitude {samples freq t0 t1} {
    lassign [tone_phasor $samples $freq $t0 $t1] re im
    expr {hypot($re, $im)}
}

# Complex k3 of G(A) = G0 (1 + k3 A^2): AM-AM and AM-PM together, least
# squares in G0 and G0 k3 over the tones up to the first one 0.2 dB away
# from G0, where the third-order term rules. POINTS:
# {incident amplitude, output re, output im} in any order, one phase
# reference. Also a_lim, the largest amplitude up to which the cubic stays
# within 0.5 dB of every tone, and the 1 dB point.
proc fit_cubic {points} {
    if {[llength $points] < 3} { error "need three powers or more, got [llength $points]" }
    set points [lsort -real -index 0 $points]
    lassign [lindex $points 0] a0 re0 im0
    if {$a0 <= 0 || hypot($re0, $im0) <= 0} { error "smallest tone has no output" }
    set g0 [list [expr {$re0 / $a0}] [expr {$im0 / $a0}]]
    foreach pass {1 2} {
        set n 0
        set sx 0.0
        set sxx 0.0
        set sy {0.0 0.0}
        set sxy {0.0 0.0}
        foreach point $points {
            lassign $point a re im
            set g [list [expr {$re / $a}] [expr {$im / $a}]]
            lassign $g0 gr gi
            if {abs(20 * log10(hypot($re, $im) / $a / hypot($gr, $gi))) > 0.2} break
            set x [expr {$a * $a}]
            set sx [expr {$sx + $x}]
            set sxx [expr {$sxx + $x * $x}]
            set sy [lmap s $sy v $g { expr {$s + $v} }]
            set sxy [lmap s $sxy v $g { expr {$s + $x * $v} }]
            incr n
        }
        if {$n < 3} { error "fewer than three tones within 0.2 dB of the small-signal gain" }
        set d [expr {$n * $sxx - $sx * $sx}]
        set slope [lmap a $sxy b $sy { expr {($n * $a - $sx * $b) / $d} }]
        set g0 [lmap b $sy c $slope { expr {($b - $c * $sx) / $n} }]
    }
    # k3 = slope / g0
    lassign $g0 gr gi
    lassign $slope cr ci
    set m [expr {$gr * $gr + $gi * $gi}]
    set k3 [list [expr {($cr * $gr + $ci * $gi) / $m}] [expr {($ci * $gr - $cr * $gi) / $m}]]
    lassign $k3 kr ki
    set a_lim $a0
    set a_1db ""
    set previous {}
    set valid 1
    foreach point $points {
        lassign $point a re im
        set db [expr {20 * log10(hypot($re, $im) / $a / sqrt($m))}]
        set x [expr {$a * $a}]
        set cubic_db [expr {20 * log10(hypot(1 + $kr * $x, $ki * $x))}]
        if {$valid && abs($db - $cubic_db) <= 0.5} { set a_lim $a } else { set valid 0 }
        if {$a_1db eq "" && $db <= -1.0 && [llength $previous]} {
            lassign $previous ap dbp
            set a_1db [expr {$ap + ($a - $ap) * (-1.0 - $dbp) / ($db - $dbp)}]
        }
        set previous [list $a $db]
    }
    dict create k3 $k3 a_lim $a_lim used $n a_1db $a_1db
}

# incident amplitude into available power, dBm
proc dbm {a r0} { expr {10 * log10($a * $a / (2.0 * $r0) / 1e-3)} }

# TIMING
# The gain follows the CS units' gm: settling is read from its trajectory.
# first time after EDGE from which every sample up to END stays within BAND
# dB of the last one before END
proc settle_time {gains edge end band} {
    set window {}
    foreach gain $gains {
        lassign $gain t g
        if {$t > $edge && $t < $end} { lappend window $gain }
    }
    if {[llength $window] < 2} { error "fewer than two samples between $edge and $end s" }
    set final [lindex $window end 1]
    set tail_start [expr {$end - 0.1 * ($end - $edge)}]
    foreach gain $window {
        lassign $gain t g
        if {$t >= $tail_start && ($g <= 0 || abs(20 * log10($g / $final)) > 0.05)} {
            error "the gain still moves in the last tenth before $end s"
        }
    }
    set settled ""
    foreach gain $window {
        lassign $gain t g
        if {$g <= 0 || abs(20 * log10($g / $final)) > $band} {
            set settled ""
        } elseif {$settled eq ""} {
            set settled $t
        }
    }
    if {$settled eq "" || $settled == [lindex $window end 0]} {
        error "the gain has not settled within $band dB between $edge and $end s"
    }
    expr {$settled - $edge}
}

# first time after EDGE at which the gain is DROP dB under REFERENCE
proc fall_time {gains edge reference drop} {
    foreach gain $gains {
        lassign $gain t g
        if {$t > $edge && ($g <= 0 || 20 * log10($g / $reference) <= -$drop)} {
            return [expr {$t - $edge}]
        }
    }
    error "the gain never fell $drop dB after $edge s"
}

# time at which column COLUMN first crosses LEVEL in the direction given
proc edge_time {rows column level rising} {
    set previous {}
    foreach row $rows {
        set v [lindex $row $column]
        if {[llength $previous]} {
            if {($rising && $previous < $level && $v >= $level) || (!$rising && $previous > $level && $v <= $level)} {
                return [lindex $row 0]
            }
        }
        set previous $v
    }
    error "column $column never crosses $level"
}

# RUN
proc fit_run {dir out} {
    global top node_caps series_caps passive_columns pi f_ref
    set w [expr {2 * $pi * $f_ref}]
    set params [dict create f_ref $f_ref]
    dict for {name value} $top { dict set params $name $value }

    # kit passives at the corner
    set header frequency
    foreach column $passive_columns { lappend header y_$column y_$column }
    set path [file join $dir passives.dat]
    set values [pairs_at_ref [read_table $path $header] $path]
    foreach column $passive_columns value $values { set y($column) $value }
    foreach {name fixed kit} $node_caps {
        lassign [c_inv $y($kit)] r x
        dict set params $name [expr {$fixed - 1.0 / ($w * $x)}]
    }
    foreach {name resistance kit} $series_caps {
        lassign [c_inv $y($kit)] r x
        dict set params $name [expr {-1.0 / ($w * $x)}]
        dict set params $resistance $r
    }
    lassign [c_inv $y(term_through)] r_term
    dict set params r_g $r_term
    dict set params r_d $r_term
    dict set params c_term_end [expr {([lindex $y(term_in) 1] - [lindex $y(term_through) 1]) / $w}]

    # cells in each state
    foreach state {hg lp off} {
        set path [file join $dir y_gate_$state.dat]
        lassign [pairs_at_ref [read_table $path {frequency y11 y11 y21 y21}] $path] y11 y21
        set path [file join $dir y_drain_$state.dat]
        lassign [pairs_at_ref [read_table $path {frequency y12 y12 y22 y22}] $path] y12 y22
        dict for {name value} [cell_params $y11 $y12 $y21 $y22] { dict set params cell_${state}_$name $value }
    }

    # noise figure at three frequencies, both modes
    foreach state {hg lp} {
        set path [file join $dir nf_$state.dat]
        foreach tag {3g1 5g 7g} freq {3.1e9 5e9 7e9} {
            if {[catch {exec tclsh [file join [file dirname [info script]] nf.tcl] -at $freq $path} result]} {
                error "nf.tcl on $path: $result"
            }
            if {![regexp -line {^nf_5g_db = (\S+)$} $result -> nf]} { error "nf.tcl printed no figure for $path" }
            dict set params nf_db_${state}_$tag $nf
        }
    }

    # compression, both modes
    set summary {}
    foreach state {hg lp} {
        set points {}
        foreach path [glob -nocomplain -directory $dir tone_${state}_*.dat] {
            if {![regexp {tone_[a-z]+_(-?[0-9.]+)\.dat$} $path -> p_dbm]} { error "$path: no power in its name" }
            set a [expr {sqrt(2 * [dict get $top r_source] * 1e-3 * pow(10, $p_dbm / 10.0))}]
            set rows [read_table $path {time v(rfout)}]
            set t1 [lindex $rows end 0]
            set t0 [expr {$t1 - 2e-9}]
            lappend points [list $a {*}[tone_phasor $rows $f_ref $t0 $t1]]
        }
        set fit [fit_cubic $points]
        lassign [dict get $fit k3] kr ki
        dict set params k3_re_$state $kr
        dict set params k3_im_$state $ki
        dict set params a_lim_$state [dict get $fit a_lim]
        set r0 [dict get $top r_source]
        lappend summary "cubic_iip3_${state}_dbm = [format %.2f [dbm [expr {1.0 / sqrt(hypot($kr, $ki))}] $r0]]"
        lappend summary "cubic_limit_${state}_dbm = [format %.2f [dbm [dict get $fit a_lim] $r0]]"
        if {[dict get $fit a_1db] ne ""} {
            lappend summary "p1db_in_${state}_dbm = [format %.2f [dbm [dict get $fit a_1db] $r0]]"
        }
    }

    # wake, mode and off times from the CS units' gm
    set path [file join $dir wake.dat]
    set rows [read_table $path {time gm_cs gm_cg i(vcell) v(en) v(mode)}]
    set high 0.0
    foreach row $rows { if {[lindex $row 4] > $high} { set high [lindex $row 4] } }
    set half [expr {$high / 2}]
    set en_rise [edge_time $rows 4 $half 1]
    set mode_fall [edge_time $rows 5 $half 0]
    set after_rise [lrange $rows [lsearch -real -sorted -bisect -index 0 $rows $en_rise] end]
    set en_fall [edge_time $after_rise 4 $half 0]
    set gains {}
    foreach row $rows { lappend gains [lrange $row 0 1] }
    dict set params t_wake [settle_time $gains $en_rise $mode_fall 0.5]
    dict set params t_mode [settle_time $gains $mode_fall $en_fall 0.5]
    set high_gain ""
    foreach gain $gains { if {[lindex $gain 0] < $mode_fall} { set high_gain [lindex $gain 1] } }
    dict set params t_off [fall_time $gains $en_fall $high_gain 20]
    return [list $params $summary]
}

proc write_params {path params corner} {
    set fd [open $path w]
    puts $fd "# ANKRA model parameters at $corner, written by scripts/model_fit.tcl"
    dict for {name value} $params { puts $fd [format "%-16s %.9g" $name $value] }
    close $fd
}

if {[info exists argv0] && [file tail $argv0] eq "model_fit.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/model_fit.tcl RUN_DIR PARAMS_FILE"
        exit 1
    }
    lassign $argv dir out
    if {[catch {fit_run $dir $out} result]} {
        puts stderr "model_fit.tcl: $result"
        exit 1
    }
    lassign $result params summary
    set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "an unnamed corner"}]
    write_params $out $params $corner
    puts [join $summary \n]
}
