source [file join $ankra::root scripts model_fit.tcl]

# HELPERS
# tone of amplitude A and phase PHASE at FREQ, sampled every STEP over SPAN
proc tone {a phase freq step span} {
    set samples {}
    set n [expr {round($span / $step)}]
    for {set k 0} {$k <= $n} {incr k} {
        set t [expr {$k * $step}]
        lappend samples [list $t [expr {$a * cos(2 * $::pi * $freq * $t + $phase)}]]
    }
    return $samples
}

# {amplitude re im} points of a gain 3 with G(A)/G(0) = 1 + K3 A^2, K3 {re im}
proc cubic_points {k3 amplitudes} {
    lassign $k3 kr ki
    lmap a $amplitudes {
        list $a [expr {3.0 * $a * (1 + $kr * $a * $a)}] [expr {3.0 * $a * $ki * $a * $a}]
    }
}

proc table_file {name text} {
    set dir [ankra::rundir model_fit_$name]
    set path [file join $dir $name.dat]
    set fd [open $path w]
    puts -nonewline $fd $text
    close $fd
    return $path
}

# TONE AMPLITUDE
test fit-tone {a 0.3 V tone at 5 GHz reads 0.3 V over ten whole cycles} -body {
    format %.5f [tone_amplitude [tone 0.3 0.4 5e9 2e-12 3e-9] 5e9 1e-9 3e-9]
} -result 0.30000

test fit-phasor {the phasor of cos(wt + 0.4) has the phase +0.4} -body {
    lassign [tone_phasor [tone 0.3 0.4 5e9 2e-12 3e-9] 5e9 1e-9 3e-9] re im
    format %.4f [expr {atan2($im, $re)}]
} -result 0.4000

test fit-tone-other {a 2.5 GHz tone reads nothing at 5 GHz} -body {
    expr {[tone_amplitude [tone 0.3 0.4 2.5e9 2e-12 3e-9] 5e9 1e-9 3e-9] < 1e-4}
} -result 1

test fit-tone-empty {no samples in the window is an error} -body {
    tone_amplitude [tone 0.3 0 5e9 2e-12 1e-9] 5e9 2e-9 3e-9
} -returnCodes error -result {no samples between 2e-9 and 3e-9}

# CUBIC
test fit-cubic {a compressing gain with AM-PM gives its complex k3 back} -body {
    set fit [fit_cubic [cubic_points {-2.0 -4.0} {0.002 0.01 0.02 0.03 0.04 0.05}]]
    lmap v [dict get $fit k3] { format %.5f $v }
} -result {-2.00000 -4.00000}

test fit-cubic-order {points in falling order give the same k3} -body {
    set fit [fit_cubic [lreverse [cubic_points {-2.0 -4.0} {0.002 0.01 0.02 0.03 0.04 0.05}]]]
    lmap v [dict get $fit k3] { format %.5f $v }
} -result {-2.00000 -4.00000}

test fit-cubic-expansion {an expanding gain gives a positive real part} -body {
    set fit [fit_cubic [cubic_points {3.0 -1.0} {0.002 0.02 0.04 0.06 0.08}]]
    lmap v [dict get $fit k3] { format %.5f $v }
} -result {3.00000 -1.00000}

test fit-cubic-range {tones past 0.2 dB stay out of the fit; the range and the 1 dB point are read} -body {
    # k3 = -2: 0.2 dB at A = 0.1048, 1 dB at A^2 = (1 - 10^(-1/20)) / 2, A = 0.2332
    set fit [fit_cubic [cubic_points {-2.0 0.0} {0.002 0.05 0.1 0.15 0.2 0.3 0.35}]]
    list [lmap v [dict get $fit k3] { format %.5f $v }] [dict get $fit used] \
         [format %.2f [dict get $fit a_lim]] [expr {abs([dict get $fit a_1db] - 0.2332) < 0.01}]
} -result {{-2.00000 0.00000} 3 0.35 1}

test fit-cubic-limit {the range ends at the first tone that the cubic misses by 0.5 dB} -body {
    # the last two tones compress 1 dB more than the cubic says
    set points [cubic_points {-2.0 0.0} {0.002 0.05 0.1 0.15 0.2 0.3}]
    lset points end 1 [expr {[lindex $points end 1] * 10 ** (-1 / 20.0)}]
    lset points end-1 1 [expr {[lindex $points end-1 1] * 10 ** (-1 / 20.0)}]
    format %.2f [dict get [fit_cubic $points] a_lim]
} -result 0.15

test fit-cubic-return {a gain that comes back into the window after leaving it is not fitted there} -body {
    # expansion, then compression back to the small-signal gain at the top
    set points [cubic_points {3.0 0.0} {0.002 0.02 0.04 0.06 0.1 0.2}]
    lset points end 1 [expr {3.0 * 0.2}]
    set fit [fit_cubic $points]
    list [dict get $fit used] [lmap v [dict get $fit k3] { format %.5f $v }]
} -result {4 {3.00000 0.00000}}

test fit-cubic-few {two powers are too few} -body {
    fit_cubic [cubic_points {-2.0 0.0} {0.002 0.1}]
} -returnCodes error -result {need three powers or more, got 2}

test fit-cubic-compressed {every tone but the first past 0.2 dB fails} -body {
    fit_cubic [cubic_points {-2.0 0.0} {0.002 0.2 0.32 0.34}]
} -returnCodes error -result {fewer than three tones within 0.2 dB of the small-signal gain}

test fit-dbm {0.3162 V peak into 50 ohm is 1 mW} -body {
    list [format %.2f [dbm [expr {sqrt(0.1)}] 50]] [format %.2f [dbm [expr {sqrt(0.1) / 10}] 50]]
} -result {0.00 -20.00}

# TIMING
# gain 1 - exp(-t / 200 ns) sampled every 10 ns from an edge at 100 ns:
# inside 0.5 dB from 200 ln(1 / (1 - 10^(-0.5/20))) = 576.9 ns, so 580 ns
proc rising_gains {} {
    set gains {}
    for {set k 0} {$k <= 150} {incr k} {
        set t [expr {$k * 10e-9}]
        set g [expr {$t <= 100e-9 ? 0.0 : 1 - exp(-($t - 100e-9) / 200e-9)}]
        lappend gains [list $t $g]
    }
    return $gains
}

test fit-settle {settling of an exponential, sample by sample} -body {
    format %.0f [expr {[settle_time [rising_gains] 100e-9 1.4e-6 0.5] * 1e9}]
} -result 580

test fit-settle-relapse {a dip out of the band after entering it counts} -body {
    set gains [lmap g [rising_gains] {
        lassign $g t v
        list $t [expr {abs($t - 900e-9) < 1e-12 ? 0.5 * $v : $v}]
    }]
    format %.0f [expr {[settle_time $gains 100e-9 1.4e-6 0.5] * 1e9}]
} -result 810

test fit-settle-never {a gain still moving at the end fails} -body {
    settle_time [rising_gains] 100e-9 300e-9 0.5
} -returnCodes error -result {the gain still moves in the last tenth before 300e-9 s}

test fit-fall {20 dB down after an edge} -body {
    set gains {}
    foreach t {0 10e-9 20e-9 30e-9 40e-9} g {1.0 1.0 0.5 0.09 0.01} { lappend gains [list $t $g] }
    format %.0f [expr {[fall_time $gains 5e-9 1.0 20] * 1e9}]
} -result 25

test fit-fall-never {a gain that stays up fails} -body {
    fall_time {{0 1.0} {1e-8 0.5}} 0 1.0 20
} -returnCodes error -result {the gain never fell 20 dB after 0 s}

test fit-edge {rising and falling crossings of half the supply} -body {
    set rows {{0 0 0} {1e-9 0 0.3} {2e-9 0 0.9} {3e-9 0 1.2} {4e-9 0 0.2}}
    list [edge_time $rows 2 0.6 1] [edge_time $rows 2 0.6 0]
} -result {2e-9 4e-9}

# CELL
test fit-cell {Y at 5 GHz into gm, delay and capacitances} -body {
    # y21 = 40 mS at -45 degrees: tau = (pi/4) / (2 pi 5 GHz) = 25 ps
    set w [expr {2 * $::pi * 5e9}]
    set p [cell_params [list 1e-4 [expr {$w * 400e-15}]] [list 2e-5 [expr {-$w * 12e-15}]] \
               [list [expr {0.04 * cos($::pi / 4)}] [expr {-0.04 * sin($::pi / 4)}]] \
               [list 2e-4 [expr {$w * 200e-15}]]]
    lmap name {g_in c_in g_fb c_fb gm tau g_out c_out} { format %.4g [dict get $p $name] }
} -result {0.0001 4e-13 2e-05 1.2e-14 0.04 2.5e-11 0.0002 2e-13}

# TABLES
test fit-table {a wrdata table reads back} -body {
    set path [table_file good "frequency y11 y11\n 4e9 1 2\n 5e9 3 4\n"]
    pairs_at_ref [read_table $path {frequency y11 y11}] $path
} -result {{3.0 4.0}}

test fit-table-missing {no file} -body {
    read_table [file join $ankra::buildtests no_such.dat] {frequency y11 y11}
} -returnCodes error -match glob -result {*no_such.dat: no such file}

test fit-table-header {a different header} -body {
    read_table [table_file header "frequency y21 y21\n 5e9 1 2\n"] {frequency y11 y11}
} -returnCodes error -match glob -result {*header 'frequency y21 y21', expected 'frequency y11 y11'}

test fit-table-garbled {a word in a row} -body {
    read_table [table_file garbled "frequency y11 y11\n 5e9 1 abc\n"] {frequency y11 y11}
} -returnCodes error -match glob -result {*line 2: 'abc' is not a number}

test fit-table-nan {nan in a row} -body {
    read_table [table_file nan "frequency y11 y11\n 5e9 1 nan\n"] {frequency y11 y11}
} -returnCodes error -match glob -result {*line 2: 'nan' is not a number}

test fit-table-short {a short row} -body {
    read_table [table_file short "frequency y11 y11\n 5e9 1\n"] {frequency y11 y11}
} -returnCodes error -match glob -result {*line 2: 2 columns, expected 3}

test fit-table-empty {header only} -body {
    read_table [table_file empty "frequency y11 y11\n"] {frequency y11 y11}
} -returnCodes error -match glob -result {*header only}

test fit-table-falling {frequency not rising} -body {
    read_table [table_file falling "frequency y11 y11\n 5e9 1 2\n 4e9 1 2\n"] {frequency y11 y11}
} -returnCodes error -match glob -result {*line 3: first column not rising}

test fit-table-no-ref {no 5 GHz row} -body {
    set path [table_file noref "frequency y11 y11\n 4e9 1 2\n 6e9 1 2\n"]
    pairs_at_ref [read_table $path {frequency y11 y11}] $path
} -returnCodes error -match glob -result {*no row at 5.0 GHz}

test fit-run-empty {a run folder without the runs fails as a program} -body {
    set dir [ankra::rundir model_fit_run_empty]
    set res [ankra::script model_fit.tcl $dir [file join $dir out.txt]]
    ankra::refused $res {model_fit.tcl: .*passives.dat: no such file}
} -result {}

cleanupTests
