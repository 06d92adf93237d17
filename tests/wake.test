# one run a deck; later cases read its raw file
proc wake_sim {name} {
    global wake_runs
    if {![info exists wake_runs($name)]} {
        set wake_runs($name) [file join [ankra::spice $name.sp $name $name.raw] $name.raw]
    }
    return $wake_runs($name)
}

# raw file of the five vectors wake.tcl reads, ROWS of
# {time rfout emf env en vdd}; NAMES can rename one
proc wake_raw {name rows {names {time v(rfout) v(emf) v(env) v(en) v(vdd)}}} {
    set dir [ankra::rundir $name]
    set path [file join $dir $name.raw]
    set head "Title: * wake case\nPlotname: Transient Analysis\nFlags: real\n"
    append head "No. Variables: [llength $names]\nNo. Points: [llength $rows]\nVariables:\n"
    set i 0
    foreach n $names {
        append head "\t$i\t$n\t[expr {$i ? "voltage" : "time"}]\n"
        incr i
    }
    append head "Binary:\n"
    set fh [open $path wb]
    puts -nonewline $fh $head
    foreach row $rows { puts -nonewline $fh [binary format q* $row] }
    close $fh
    return $path
}

# rows every STEP to STOP: a 5 GHz tone of envelope [ENV t] at a gain of one
# half, EN at [EN t], VDD 1.2 V
proc wake_rows {step stop env en} {
    set rows {}
    set n [expr {round($stop / $step)}]
    for {set k 0} {$k <= $n} {incr k} {
        set t [expr {$k * $step}]
        set e [expr {[apply $env $t] * sin(2 * acos(-1) * 5e9 * $t)}]
        lappend rows [list $t [expr {0.5 * $e}] $e [apply $env $t] [apply $en $t] 1.2]
    }
    return $rows
}

set steady {{t} {expr {0.02}}}
set rising {{t} {expr {$t < 1e-9 ? 0.0 : 1.2}}}

test wake-rise {the gain rises into the band: 219.03 ns by hand} -body {
    set f [ankra::figures [ankra::script wake.tcl [wake_sim wake_rise]]]
    set bad {}
    # 25 ns between bursts leaves the interpolated crossing 0.4 ns late
    ankra::near bad $f t_wake_ns 219.03 1.0
    set bad
} -result {}

test wake-fall {the gain falls into the band: 213.26 ns by hand} -body {
    set f [ankra::figures [ankra::script wake.tcl [wake_sim wake_fall]]]
    set bad {}
    ankra::near bad $f t_wake_ns 213.26 1.0
    set bad
} -result {}

test wake-dip {the last time the gain leaves the band counts: 442.70 ns} -body {
    set f [ankra::figures [ankra::script wake.tcl [wake_sim wake_dip]]]
    set bad {}
    ankra::near bad $f t_wake_ns 442.70 0.01
    set bad
} -result {}

test wake-signoff-dir {no FILE: reads $SIGNOFF_DIR/tran.raw} -body {
    set raw [wake_sim wake_dip]
    set dir [ankra::rundir wake-signoff-dir]
    file copy $raw [file join $dir tran.raw]
    set f [ankra::figures [ankra::script wake.tcl -env [list SIGNOFF_DIR $dir]]]
    set bad {}
    ankra::near bad $f t_wake_ns 442.70 0.01
    set bad
} -result {}

# FAULTS

test wake-fail-no-input {no FILE, no SIGNOFF_DIR} -body {
    ankra::refused [ankra::script wake.tcl] {SIGNOFF_DIR is not set}
} -result {}

test wake-fail-missing {a missing file} -body {
    ankra::refused [ankra::script wake.tcl [file join $ankra::buildtests no_such.raw]] {no such file}
} -result {}

test wake-fail-no-envelope {a run without v(env)} -body {
    set raw [wake_raw wake-fail-no-envelope [wake_rows 5e-12 4e-9 $steady $rising] \
        {time v(rfout) v(emf) v(envelope) v(en) v(vdd)}]
    ankra::refused [ankra::script wake.tcl $raw] {no vector v\(env\)}
} -result {}

test wake-fail-nan {a value that is not a number} -body {
    set rows [wake_rows 5e-12 4e-9 $steady $rising]
    lset rows 100 1 NaN
    ankra::refused [ankra::script wake.tcl [wake_raw wake-fail-nan $rows]] {not a finite number}
} -result {}

test wake-fail-no-edge {EN high all through: no rising edge} -body {
    set raw [wake_raw wake-fail-no-edge [wake_rows 5e-12 4e-9 $steady {{t} {expr {1.2}}}]]
    ankra::refused [ankra::script wake.tcl $raw] {no rising edge of v\(en\)}
} -result {}

test wake-fail-en-low {EN low at the end} -body {
    set raw [wake_raw wake-fail-en-low [wake_rows 5e-12 4e-9 $steady {{t} {expr {$t < 1e-9 || $t > 3e-9 ? 0.0 : 1.2}}}]]
    ankra::refused [ankra::script wake.tcl $raw] {v\(en\) is low at the end}
} -result {}

test wake-fail-tone-off {the tone is off at the end} -body {
    set raw [wake_raw wake-fail-tone-off [wake_rows 5e-12 4e-9 {{t} {expr {$t < 3.5e-9 ? 0.02 : 0.0}}} $rising]]
    ankra::refused [ankra::script wake.tcl $raw] {the tone is off at the end}
} -result {}

test wake-fail-short-last-burst {the last burst is too short for a window} -body {
    set raw [wake_raw wake-fail-short-last-burst [wake_rows 5e-12 6e-9 \
        {{t} {expr {$t < 3.5e-9 || $t > 5e-9 ? 0.02 : 0.0}}} $rising]]
    ankra::refused [ankra::script wake.tcl $raw] {no window of 10 whole cycles with the tone steady at the end}
} -result {}

test wake-fail-aliased {two time points a cycle: the tone is not resolved} -body {
    set raw [wake_raw wake-fail-aliased [wake_rows 1e-10 6e-9 $steady $rising]]
    ankra::refused [ankra::script wake.tcl $raw] {fewer than 8 a cycle}
} -result {}

test wake-fail-cycles {a window that is not whole cycles} -body {
    ankra::refused [ankra::script wake.tcl -cycles 2.5 [wake_sim wake_dip]] {^wake\.tcl: -cycles: }
} -result {}

test wake-fail-band {a band that is not positive} -body {
    ankra::refused [ankra::script wake.tcl -band 0 [wake_sim wake_dip]] {^wake\.tcl: -band: }
} -result {}

test wake-fail-option {an unknown option} -body {
    ankra::refused [ankra::script wake.tcl -window 2e-9 [wake_sim wake_dip]] {unknown argument}
} -result {}

cleanupTests
