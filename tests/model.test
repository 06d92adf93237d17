# HELPERS
# Compiles the model with a test bench in build/tests/NAME/ and runs it;
# returns a dict of code and out (stdout and stderr together).
proc model_run {name bench params {model ""}} {
    set dir [ankra::rundir $name]
    if {$model eq ""} { set model [file join $ankra::root model ankra.sv] }
    set vvp [file join $dir run.vvp]
    if {[catch {exec iverilog -g2012 -o $vvp $model [file join $ankra::root tests $bench]} msg]} {
        error "iverilog failed on $bench: $msg"
    }
    set code [catch {exec vvp -n $vvp +ankra_params=$params 2>@1} out opts]
    if {$code} {
        set errorcode [dict get $opts -errorcode]
        if {[lindex $errorcode 0] ne "CHILDSTATUS"} { error "vvp did not run: $out" }
        set code [lindex $errorcode 2]
    }
    dict create code $code out $out
}

# a copy of tests/cases/model_line.txt with LINE's parameter changed by EDIT
# ({name} drops it, {name value} sets it), in build/tests/NAME/
proc edited_params {name edit} {
    set fd [open [ankra::case model_line.txt] r]
    set lines [split [read $fd] \n]
    close $fd
    set out {}
    foreach line $lines {
        if {[lindex $line 0] eq [lindex $edit 0]} {
            if {[llength $edit] == 1} continue
            set line [lrange $edit 0 end]
        }
        lappend out $line
    }
    file mkdir [file join $ankra::buildtests params]
    set path [file join $ankra::buildtests params $name.txt]
    set fd [open $path w]
    puts -nonewline $fd [join $out \n]
    close $fd
    return $path
}

# LINE
test model-line-hand {three lossy T-sections give the hand-worked S21} -body {
    set res [model_run model_line model_line_tb.sv [ankra::case model_line.txt]]
    list [dict get $res code] [regexp -line {^PASS$} [dict get $res out]]
} -result {0 1}

test model-line-factor {the line test fails when a section's C is doubled} -body {
    set res [model_run model_line_c model_line_tb.sv [edited_params line_c {c_gtap 1200e-15}]]
    list [expr {[dict get $res code] != 0}] [regexp {FAIL: the model's line differs} [dict get $res out]]
} -result {1 1}

test model-line-loss {the line test fails without the inductors' loss} -body {
    set res [model_run model_line_q model_line_tb.sv [edited_params line_q {r_s_per_h 0}]]
    list [expr {[dict get $res code] != 0}] [regexp {FAIL: the model's line differs} [dict get $res out]]
} -result {1 1}

# EN AND MODE
test model-states {gain in each state, the off level and the settling times, no unknown output} -body {
    set res [model_run model_states model_states_tb.sv [ankra::case model_tt.txt]]
    list [dict get $res code] [regexp -line {^PASS: \d+ samples$} [dict get $res out]] \
         [regexp {FAIL} [dict get $res out]]
} -result {0 1 0}

test model-states-unknown {the states bench fails on an unknown output (planted in a copy)} -body {
    set dir [ankra::rundir model_unknown_copy]
    file mkdir [file join $dir model]
    file copy [file join $ankra::root model ankra.sv] [file join $dir model ankra.sv]
    exec patch -s -d $dir -p1 < [file join $ankra::root tests faults model_unknown_lp.patch]
    set res [model_run model_unknown model_states_tb.sv [ankra::case model_tt.txt] [file join $dir model ankra.sv]]
    list [expr {[dict get $res code] != 0}] [regexp {FAIL at .*: output unknown} [dict get $res out]]
} -result {1 1}

# NOISE
test model-noise {noise power from the noise figure within 10 %, repeated by its seed} -body {
    set res [model_run model_noise model_noise_tb.sv [ankra::case model_tt.txt]]
    list [dict get $res code] [regexp -line {^PASS$} [dict get $res out]]
} -result {0 1}

# PARAMETER FILE
test model-params-none {no parameter file: a clear error} -body {
    set res [model_run model_none model_line_tb.sv [file join $ankra::buildtests no_such_params.txt]]
    list [expr {[dict get $res code] != 0}] [regexp {ankra: parameter file .*no_such_params.txt cannot be opened} [dict get $res out]]
} -result {1 1}

test model-params-missing {a parameter left out is named} -body {
    set res [model_run model_missing model_line_tb.sv [edited_params missing {t_wake}]]
    list [expr {[dict get $res code] != 0}] [regexp {ankra: .*missing.txt has no t_wake} [dict get $res out]]
} -result {1 1}

test model-params-garbled {a garbled value is named with its line} -body {
    set res [model_run model_garbled model_line_tb.sv [edited_params garbled {cell_hg_gm 40mS}]]
    list [expr {[dict get $res code] != 0}] [regexp {ankra: .*garbled.txt line \d+: cell_hg_gm has a garbled value '40mS'} [dict get $res out]]
} -result {1 1}

test model-params-word {a value that is a word fails} -body {
    set res [model_run model_word model_line_tb.sv [edited_params word {r_g fifty}]]
    list [expr {[dict get $res code] != 0}] [regexp {r_g has a garbled value 'fifty'} [dict get $res out]]
} -result {1 1}

test model-params-unknown {an unknown name fails} -body {
    set path [edited_params unknown {r_g 50}]
    set fd [open $path a]
    puts $fd "r_gate 50"
    close $fd
    set res [model_run model_unknown_name model_line_tb.sv $path]
    list [expr {[dict get $res code] != 0}] [regexp {unknown parameter r_gate} [dict get $res out]]
} -result {1 1}

test model-params-twice {a name given twice fails} -body {
    set path [edited_params twice {r_g 50}]
    set fd [open $path a]
    puts $fd "r_g 51"
    close $fd
    set res [model_run model_twice model_line_tb.sv $path]
    list [expr {[dict get $res code] != 0}] [regexp {r_g given twice} [dict get $res out]]
} -result {1 1}

cleanupTests
