set prog model.tcl

proc fail {msg} {
    puts stderr "$::prog: $msg"
    exit 1
}

proc slurp {path} {
    if {[catch {open $path r} fd]} { fail "$path cannot be read: $fd" }
    set text [read $fd]
    close $fd
    return $text
}

# SETTING
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP SIGNOFF_CORNER} {
    if {![info exists env($name)] || $env($name) eq ""} { fail "$name is not set (run by signoff as a command bench)" }
}
set root [pwd]
set dir $env(SIGNOFF_DIR)
set decks {model_cell model_amp model_compress model_wake}
foreach path [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) model/ankra.sv benches/model_tb.sv scripts/model_fit.tcl] {
    if {![file exists $path]} { fail "no $path" }
}
foreach tool {ngspice iverilog vvp} {
    if {[auto_execok $tool] eq ""} { fail "$tool is not installed" }
}
source scripts/model_fit.tcl

# Own start-up file: the kit's compiled models, one thread, and the project
# root for the decks' relative includes
set fd [open [file join $dir .spiceinit] w]
puts $fd "set num_threads=1"
set kit [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set models [lsort [glob -nocomplain -directory $kit/ihp-sg13g2/libs.tech/ngspice/osdi *.osdi]]
if {![llength $models]} { fail "no compiled device models under $kit/ihp-sg13g2/libs.tech/ngspice/osdi" }
foreach osdi $models { puts $fd "osdi $osdi" }
puts $fd "setcs sourcepath = ( \$sourcepath $root )"
close $fd

# TRANSISTOR RUNS
# The cell on its bias (Y, passives, timing), then the whole amplifier
# (S21 and noise, compression); each deck with this corner's header and cells
foreach deck $decks {
    set lines [split [slurp benches/$deck.sp] \n]
    set text [join [list [lindex $lines 0] ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)" \
                         {*}[lrange $lines 1 end]] \n]
    set fd [open [file join $dir $deck.sp] w]
    puts -nonewline $fd $text
    close $fd
}
cd $dir
set env(SPICE_USERINIT_DIR) $dir
foreach deck $decks {
    set code [catch {exec ngspice -b $deck.sp > $deck.log 2>@1} msg]
    set log [slurp $deck.log]
    if {$code} { fail "ngspice failed on $deck, see [file join $dir $deck.log]: $msg" }
    if {[regexp -line -nocase {^\s*error.*$} $log bad] || [regexp -line -nocase {^.*simulation\(s\) aborted.*$} $log bad]} {
        fail "ngspice reported an error in $deck, see [file join $dir $deck.log]: $bad"
    }
}

# PARAMETERS
if {[catch {exec tclsh [file join $root scripts model_fit.tcl] $dir [file join $dir ankra_model.txt]} fitted]} {
    fail "model_fit.tcl failed: $fitted"
}

# THE MODEL
set vvp [file join $dir model_tb.vvp]
if {[catch {exec iverilog -g2012 -o $vvp [file join $root model ankra.sv] [file join $root benches model_tb.sv]} msg]} {
    fail "iverilog failed: $msg"
}
if {[catch {exec vvp -n $vvp +ankra_params=[file join $dir ankra_model.txt]} run]} { fail "the model's bench failed: $run" }
set model_hg {}
set model_lp {}
foreach line [split $run \n] {
    if {[regexp {^s21 (\S+) (\S+) (\S+)$} $line -> f hg lp]} {
        lappend model_hg [list $f $hg]
        lappend model_lp [list $f $lp]
    } elseif {[regexp {^(iip3_hg_dbm|iip3_lp_dbm) = (\S+)$} $line -> name value]} {
        set model($name) $value
    }
}
if {[llength $model_hg] != 41 || ![info exists model(iip3_hg_dbm)] || ![info exists model(iip3_lp_dbm)]} {
    fail "the model's bench printed [llength $model_hg] S21 points and no IIP3 or not both: $run"
}
foreach {mode figures} [list hg $model_hg lp $model_lp] {
    foreach point $figures {
        if {![string is double -strict [lindex $point 1]]} { fail "model S21 not a number: $point" }
    }
}

# AGREEMENT
# |S21| of the model against the transistors, at 5 GHz and most over the band
set results {}
foreach mode {hg lp} {
    set rows [read_table sp_$mode.dat {frequency s_2_1 s_2_1}]
    set worst 0.0
    set figures [set model_$mode]
    if {[llength $rows] != [llength $figures]} { fail "sp_$mode.dat has [llength $rows] points, the model [llength $figures]" }
    foreach row $rows point $figures {
        lassign $row f re im
        lassign $point fm db_model
        if {abs($f - $fm) > 1e3} { fail "frequencies differ: $f and $fm" }
        set db_transistor [expr {20 * log10(hypot($re, $im))}]
        set error [expr {abs($db_model - $db_transistor)}]
        if {$f >= 3.1e9 - 1 && $f <= 7e9 + 1 && $error > $worst} { set worst $error }
        if {abs($f - 5e9) < 1} {
            set at_5g $error
            lappend results "s21_model_${mode}_db = [format %.3f $db_model]" \
                            "s21_transistor_${mode}_db = [format %.3f $db_transistor]"
        }
    }
    if {![info exists at_5g]} { fail "no 5 GHz point in sp_$mode.dat" }
    lappend results "s21_err_${mode}_db = [format %.3f $at_5g]" "s21_err_band_${mode}_db = [format %.3f $worst]"
    unset at_5g
}

cd $root
puts [join $results \n]
puts "iip3_dbm = $model(iip3_hg_dbm)"
puts "iip3_lp_dbm = $model(iip3_lp_dbm)"
puts $fitted
set params [slurp [file join $dir ankra_model.txt]]
foreach name {t_wake t_mode t_off} {
    if {![regexp -line "^$name\\s+(\\S+)\$" $params -> value]} { fail "no $name in the parameter file" }
    puts "${name}_ns = [format %.0f [expr {$value * 1e9}]]"
}
