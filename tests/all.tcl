# all.tcl: runs the tcltest cases of the measurement scripts.
#
#   tclsh tests/all.tcl ?GLOB?        (from the project root)
#
# Sources every tests/*.test (or those whose name matches GLOB) in a fresh
# child interpreter with tcltest and the helpers below, prints each failure
# as tcltest reports it, prints the failures listed in tests/misses.txt as
# listed misses, and ends on the line `N passed, N failed` (tcltest totals
# over all files). Exit status 1 if a case fails that is not listed in
# tests/misses.txt, if a case is skipped, if a file fails to load or runs no
# case, or if tests/misses.txt is missing; 0 otherwise.
#
# Each ngspice run gets a fresh folder build/tests/CASE/, with
# SPICE_USERINIT_DIR pointing to the empty folder build/tests/.userinit so
# that no user start-up file loads; every deck sets num_threads=1 itself.
# Runs are sequential: one process at a time.

package require Tcl 8.6
package require tcltest 2.5

set testdir [file dirname [file normalize [info script]]]
set root    [file dirname $testdir]
set pattern [expr {[llength $argv] ? [lindex $argv 0] : "*"}]

# --- the listed misses ----------------------------------------------------
set missfile [file join $testdir misses.txt]
if {![file exists $missfile]} {
    puts "all.tcl: $missfile is missing (it must exist, even empty)"
    puts "0 passed, 0 failed"
    exit 1
}
array set misses {}
set fd [open $missfile r]
foreach line [split [read $fd] \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    set name [lindex [regexp -inline {^\S+} $line] 0]
    set misses($name) [string trim [string range $line [string length $name] end]]
}
close $fd

# --- the run folders ------------------------------------------------------
set buildtests [file join $root build tests]
set userinit   [file join $buildtests .userinit]
file delete -force $userinit
file mkdir $userinit

# --- helpers given to every test file (namespace ankra) -------------------
set helpers {
namespace eval ankra {
    variable root
    variable buildtests
    variable userinit

    # Path of a file in tests/cases/.
    proc case {name} {
        variable root
        file join $root tests cases $name
    }

    # A fresh, empty run folder build/tests/NAME/, with a link `spice` to the
    # project's spice/ so that a deck includes spice/ankra_ind.spice by its
    # path from the project root.
    proc rundir {name} {
        variable buildtests
        variable root
        set dir [file join $buildtests $name]
        file delete -force $dir
        file mkdir $dir
        file link -symbolic [file join $dir spice] [file join $root spice]
        return $dir
    }

    # Runs ngspice in batch mode on tests/cases/DECK in a fresh folder
    # build/tests/NAME/ and returns that folder. Fails (an error, so the case
    # fails) on a non-zero exit, an error line in the log, or a missing or
    # empty output file OUT.
    proc spice {deck name out} {
        variable userinit
        set dir [rundir $name]
        set path [case $deck]
        if {![file exists $path]} { error "no deck $path" }
        if {[llength [glob -nocomplain -directory $userinit *]]} {
            error "$userinit is not empty"
        }
        set saved [array get ::env SPICE_USERINIT_DIR]
        set ::env(SPICE_USERINIT_DIR) $userinit
        set here [pwd]
        cd $dir
        set code [catch {exec ngspice -b $path >& run.log} msg]
        cd $here
        unset ::env(SPICE_USERINIT_DIR)
        if {[llength $saved]} { set ::env(SPICE_USERINIT_DIR) [lindex $saved 1] }
        set log [file join $dir run.log]
        set text ""
        if {[file exists $log]} {
            set fd [open $log r]; set text [read $fd]; close $fd
        }
        if {$code} { error "ngspice failed on $deck: $msg\n$text" }
        if {[regexp -line -nocase {^\s*error.*$} $text bad]} {
            error "ngspice reported an error on $deck: $bad"
        }
        set outpath [file join $dir $out]
        if {![file exists $outpath] || [file size $outpath] == 0} {
            error "ngspice wrote no $out for $deck"
        }
        return $dir
    }

    # Runs scripts/SCRIPT with ARGS, SIGNOFF_DIR and SIGNOFF_TEMP unset
    # unless ENV (a dict) sets them. Returns a dict: code, out, err.
    proc script {script args} {
        variable root
        set env {}
        if {[lindex $args 0] eq "-env"} {
            set env [lindex $args 1]
            set args [lrange $args 2 end]
        }
        set saved {}
        foreach v {SIGNOFF_DIR SIGNOFF_TEMP} {
            if {[info exists ::env($v)]} {
                lappend saved $v $::env($v)
                unset ::env($v)
            }
        }
        dict for {v x} $env { set ::env($v) $x }
        set outfile [file join $root build tests .stdout]
        set errfile [file join $root build tests .stderr]
        set code [catch {
            exec [info nameofexecutable] [file join $root scripts $script] {*}$args \
                > $outfile 2> $errfile
        } msg opts]
        foreach v {SIGNOFF_DIR SIGNOFF_TEMP} { unset -nocomplain ::env($v) }
        dict for {v x} $saved { set ::env($v) $x }
        set out ""
        set err ""
        if {[file exists $outfile]} {
            set fd [open $outfile r]; set out [string trimright [read $fd] \n]; close $fd
        }
        if {[file exists $errfile]} {
            set fd [open $errfile r]; set err [read $fd]; close $fd
        }
        file delete $outfile $errfile
        set status 0
        if {$code} {
            set ec [dict get $opts -errorcode]
            if {[lindex $ec 0] eq "CHILDSTATUS"} {
                set status [lindex $ec 2]
            } else {
                error "could not run $script: $msg"
            }
        }
        return [dict create code $status out $out err [string trimright $err \n]]
    }

    # The figures of a successful run as a dict; an error (so the case
    # fails) if the run failed, wrote on stderr, or printed a line that is
    # not `name = number`.
    proc figures {res} {
        if {[dict get $res code] != 0} {
            error "script failed (exit [dict get $res code]): [dict get $res err]"
        }
        if {[dict get $res err] ne ""} {
            error "script wrote on stderr: [dict get $res err]"
        }
        set figs {}
        foreach line [split [dict get $res out] \n] {
            if {![regexp {^([a-z0-9_]+) = (\S+)$} $line -> name value]
                    || ![string is double -strict $value]} {
                error "unparsed output line: '$line'"
            }
            dict set figs $name $value
        }
        return $figs
    }

    # Appends to the list in VAR a note if figure NAME in FIGS is absent or
    # further than TOL from EXPECTED.
    proc near {var figs name expected tol} {
        upvar 1 $var bad
        if {![dict exists $figs $name]} {
            lappend bad "$name missing"
            return
        }
        set got [dict get $figs $name]
        if {abs($got - $expected) > $tol} {
            lappend bad "$name = $got, expected $expected +- $tol"
        }
    }

    # Appends a note to VAR if figure NAME is absent or not below LIMIT.
    proc below {var figs name limit} {
        upvar 1 $var bad
        if {![dict exists $figs $name]} {
            lappend bad "$name missing"
        } elseif {!([dict get $figs $name] < $limit)} {
            lappend bad "$name = [dict get $figs $name], expected below $limit"
        }
    }

    # "" if the run failed as it must: non-zero exit, nothing on stdout, one
    # line on stderr that matches every regexp in PATTERNS; else a note.
    proc refused {res args} {
        set notes {}
        if {[dict get $res code] == 0} { lappend notes "exit 0, expected a failure" }
        if {[dict get $res out] ne ""} { lappend notes "printed on stdout: [dict get $res out]" }
        set err [dict get $res err]
        if {[llength [split $err \n]] != 1 || $err eq ""} {
            lappend notes "stderr is not one line: '$err'"
        }
        foreach p $args {
            if {![regexp -- $p $err]} { lappend notes "stderr '$err' does not match '$p'" }
        }
        return $notes
    }
}
}

# --- run every file -------------------------------------------------------
set passed 0
set failed 0
set skipped 0
set failures {}      ;# {file case} of every failed case
set loaderrors {}
set ran {}           ;# names of every case run

foreach testfile [lsort [glob -nocomplain -directory $testdir *.test]] {
    set tail [file tail $testfile]
    if {![string match $pattern $tail] && ![string match $pattern [file rootname $tail]]} continue
    set c [interp create]
    $c eval [list set argv {}]
    $c eval [list set argc 0]
    $c eval {package require tcltest 2.5}
    # Record the name of each case that fails (before import, so that the
    # imported `test` is this wrapper).
    $c eval {
        rename ::tcltest::test ::tcltest::OriginalTest
        proc ::tcltest::test {name args} {
            set before $::tcltest::numTests(Failed)
            lappend ::ankra_ran $name
            uplevel 1 [list ::tcltest::OriginalTest $name {*}$args]
            if {$::tcltest::numTests(Failed) > $before} {
                lappend ::ankra_failed $name
            }
        }
        set ::ankra_failed {}
        set ::ankra_ran {}
        namespace import -force ::tcltest::*
        tcltest::configure -verbose {body error skip}
    }
    $c eval $helpers
    $c eval [list set ankra::root $root]
    $c eval [list set ankra::buildtests $buildtests]
    $c eval [list set ankra::userinit $userinit]
    # cleanupTests reports here instead of resetting the counts unseen.
    set report {}
    interp alias $c ::tcltest::ReportToParent {} apply {{total pass skip fail args} {
        upvar #0 report r
        set r [list $total $pass $skip $fail]
    }}
    set code [catch {$c eval [list source $testfile]} msg]
    if {$code} {
        lappend loaderrors "$tail: failed to load: $msg"
    }
    if {$report eq ""} {
        if {[catch {$c eval {::tcltest::cleanupTests}} m]} {
            lappend loaderrors "$tail: cleanupTests failed: $m"
        }
    }
    lassign $report total pass skip fail
    if {$report eq ""} { lassign {0 0 0 0} total pass skip fail }
    incr passed $pass
    incr failed $fail
    incr skipped $skip
    foreach name [$c eval {set ::ankra_failed}] { lappend failures [list $tail $name] }
    foreach name [$c eval {set ::ankra_ran}] { lappend ran $name }
    if {!$code && $total == 0} {
        lappend loaderrors "$tail: ran no case"
    }
    interp delete $c
}

# --- summary --------------------------------------------------------------
set unlisted 0
puts ""
foreach f $failures {
    lassign $f tail name
    if {[info exists misses($name)]} {
        puts "listed miss: $name ($tail): $misses($name)"
    } else {
        puts "FAILED: $name ($tail)"
        incr unlisted
    }
}
set failednames [lmap f $failures {lindex $f 1}]
foreach name [lsort [array names misses]] {
    if {$name in $ran && $name ni $failednames} {
        puts "listed miss now passes: $name (remove it from tests/misses.txt)"
    } elseif {$name ni $ran && $pattern eq "*"} {
        puts "tests/misses.txt names no case that ran: $name"
    }
}
foreach e $loaderrors { puts "ERROR: $e" }
if {$skipped} { puts "SKIPPED: $skipped case(s); a skipped case is not a pass" }
if {![llength $ran] && ![llength $loaderrors]} {
    lappend loaderrors "no test file matches '$pattern'"
    puts "ERROR: no test file matches '$pattern'"
}
puts "$passed passed, $failed failed"
exit [expr {($unlisted || $skipped || [llength $loaderrors]) ? 1 : 0}]
