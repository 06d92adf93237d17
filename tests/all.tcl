package require Tcl 8.6
package require tcltest 2.5

set testdir [file dirname [file normalize [info script]]]
set root    [file dirname $testdir]
# tclsh tests/all.tcl ?GLOB?, from the project root
set pattern [expr {[llength $argv] ? [lindex $argv 0] : "*"}]

# LISTED MISSES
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

# RUN FOLDERS
# An empty SPICE_USERINIT_DIR keeps any user start-up file out of the runs.
set buildtests [file join $root build tests]
set userinit   [file join $buildtests .userinit]
file delete -force $userinit
file mkdir $userinit

# HELPERS
set helpers {
namespace eval ankra {
    variable root
    variable buildtests
    variable userinit

    # path in tests/cases/
    proc case {name} {
        variable root
        file join $root tests cases $name
    }

    # Fresh folder build/tests/NAME/. Its link to spice/ lets a deck include
    # spice/ankra_ind.spice by its path from the project root.
    proc rundir {name} {
        variable buildtests
        variable root
        set dir [file join $buildtests $name]
        file delete -force $dir
        file mkdir $dir
        file link -symbolic [file join $dir spice] [file join $root spice]
        return $dir
    }

    # Runs tests/cases/DECK in build/tests/NAME/ and returns the folder; an
    # exit code, an error line or no output file OUT fails the case.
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

    # Runs scripts/SCRIPT with SIGNOFF_DIR and SIGNOFF_TEMP unset unless
    # -env sets them; returns a dict of code, out and err.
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

    # Figures of a clean run as a dict; a failed run, a line on stderr or a
    # line that is not `name = number` is an error.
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

    # note in VAR unless NAME is within TOL of EXPECTED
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

    # note in VAR unless NAME is below LIMIT
    proc below {var figs name limit} {
        upvar 1 $var bad
        if {![dict exists $figs $name]} {
            lappend bad "$name missing"
        } elseif {!([dict get $figs $name] < $limit)} {
            lappend bad "$name = [dict get $figs $name], expected below $limit"
        }
    }

    # "" for a proper refusal: an exit code, nothing on stdout and one line
    # on stderr matching every pattern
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

# RUN EVERY FILE
set passed 0
set failed 0
set skipped 0
set failures {}      ;# {file case}
set loaderrors {}
set ran {}

foreach testfile [lsort [glob -nocomplain -directory $testdir *.test]] {
    set tail [file tail $testfile]
    if {![string match $pattern $tail] && ![string match $pattern [file rootname $tail]]} continue
    set c [interp create]
    $c eval [list set argv {}]
    $c eval [list set argc 0]
    $c eval {package require tcltest 2.5}
    # Wrap `test` before the import, so that the imported one records
    # each failed case.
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
    # cleanupTests reports here instead of resetting the counts unseen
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

# SUMMARY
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
