set prog crossings.tcl
set usage "usage: tclsh scripts/crossings.tcl ?-table RUNS OUT?"

proc fail {where msg} {
    puts stderr "$::prog: $where: $msg"
    exit 1
}

proc slurp {path} {
    if {[catch {open $path r} fd]} { fail $path "cannot be read: $fd" }
    set text [read $fd]
    close $fd
    return $text
}

proc spit {path text} {
    if {[catch {open $path w} fd]} { fail $path "cannot be written: $fd" }
    puts -nonewline $fd $text
    close $fd
}

set config benches/crossings.toml
set out build/crossings
set short_crossings {ss_cold_lo ss_cold_hi ff_hot_lo tt_hot_lo tt_cold_hi
                     ss_bcs_hot_lo ss_bcs_cold_hi ff_wcs_hot_lo ff_wcs_cold_hi}
set short_benches {bias_op cell_op sp_hg sp_lp nf_hg}
# Rating: fast silicon at high supply and cold. Headroom: slow and cold at
# low supply, and fast and hot at low supply, where VCAS is lowest.
set tran_crossings {ff_wcs_cold_hi ss_cold_lo ff_hot_lo}

# OPTIONS
# -table makes the table again from runs already made, into OUT
set runs [file join $out runs]
set table_only 0
if {[llength $argv] == 3 && [lindex $argv 0] eq "-table"} {
    lassign $argv -> runs out
    set table_only 1
    if {![file isdirectory $runs]} { fail $runs "no such folder" }
    file mkdir $out
} elseif {[llength $argv]} {
    fail [lindex $argv 0] "unknown argument; $usage"
}

# DECK COPIES
# Each copy loses the deck's own corner lines, and the cell deck's drain
# supply follows VDD less the choke drop. A rule that matches nothing stops
# the run, because the copy would then run at the deck's own corner.
proc copy_deck {from to rules} {
    set lines [split [slurp $from] \n]
    foreach {pattern replacement least} $rules {
        set hits 0
        set kept {}
        foreach line $lines {
            if {[regexp -nocase -- $pattern $line]} {
                incr hits
                if {$replacement eq "-"} continue
                set line [regsub -nocase -- $pattern $line $replacement]
            }
            lappend kept $line
        }
        if {$hits < $least} { fail $from "no line matches '$pattern' (the deck changed; mend the copy rules)" }
        set lines $kept
    }
    foreach line $lines {
        if {[regexp -nocase {^\s*\.(lib|temp|options?\s.*\mtemp\s*=)} $line]} {
            fail $from "a corner line left in the copy: $line"
        }
    }
    spit $to [join $lines \n]
}

# RUNS
# One signoff sim a crossing, two ngspice runs at a time. It exits 1 on a
# missed row as well, so a run counts as failed only where a bench left no
# figure (the table says which).
proc run {crossing benches name} {
    set log [file join $::runs $name.log]
    catch {
        exec signoff sim $::config {*}$benches --corner $crossing --samples 0 -j 2 \
            --out [file join $::runs $name] > $log 2>@1
    }
}

# FIGURES AND VERDICTS
# Every `name = number` line of a run's logs, as signoff reads them
proc figures {dir} {
    set figures {}
    foreach log {run.log post.log command.log} {
        set path [file join $dir $log]
        if {![file exists $path]} continue
        foreach line [split [slurp $path] \n] {
            if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]
                    && [string is double -strict $value]} {
                dict set figures $name $value
            }
        }
    }
    return $figures
}

# Rows of the configuration: name -> figure, and which are locked
proc rows {path} {
    set rows {}
    set name ""
    foreach line [split [slurp $path] \n] {
        if {[regexp {^\s*\[\[} $line]} { set name "" }
        if {[regexp {^\s*name\s*=\s*"([^"]+)"} $line -> name]} continue
        if {$name ne "" && [regexp {^\s*figure\s*=\s*"([^"]+)"} $line -> figure]} {
            dict set rows $name $figure
        }
    }
    return $rows
}

# Corners of the configuration: name -> "process, vdd V, temp C, passives"
proc corners {path} {
    set corners {}
    set name ""
    set fields {}
    set incorner 0
    foreach line [concat [split [slurp $path] \n] {[[end]]}] {
        if {[regexp {^\s*\[\[} $line]} {
            if {$name ne ""} {
                set passives [expr {[dict exists $fields res] ? "[dict get $fields res] passives" : "typical passives"}]
                dict set corners $name "[dict get $fields process], [dict get $fields vdd] V, [dict get $fields temp] C, $passives"
            }
            set name ""
            set fields {}
            set incorner [regexp {^\s*\[\[corner\]\]} $line]
            continue
        }
        if {$incorner && [regexp {^\s*(\w+)\s*=\s*"?([^"]*)"?\s*$} $line -> key value]} {
            if {$key eq "name"} { set name $value } else { dict set fields $key $value }
        }
    }
    return $corners
}

# signoff's verdict lines: row -> {status limit}
proc verdicts {log} {
    set verdicts {}
    if {![file exists $log]} { return {} }
    foreach line [split [slurp $log] \n] {
        if {[regexp {^row (\S+), ([^:]+): .*\((at (?:least|most) [^)]+)\)} $line -> row status limit]} {
            dict set verdicts $row [list $status $limit]
        }
    }
    return $verdicts
}

set start [clock seconds]
set failed {}
if {!$table_only} {
    foreach tool {signoff ngspice} {
        if {[auto_execok $tool] eq ""} { fail $tool "not installed" }
    }
    file delete -force $out
    file mkdir [file join $out decks] $runs
    copy_deck benches/blocks/ankra_bias_op.sp [file join $out decks ankra_bias_op.sp] {
        {^\.lib\s} - 1
        {^\.temp\s} - 1
        {^\.param\s+vdd\s*=} - 1
    }
    copy_deck benches/blocks/ankra_cell_op.sp [file join $out decks ankra_cell_op.sp] {
        {^\.lib\s} - 1
        {^\.options?\s+temp\s*=.*$} - 1
        {^(vdd\s+vdd\s+0\s+dc)\s+[0-9.]+\s*$} {\1 {vdd-0.15}} 1
    }
    foreach crossing $short_crossings {
        run $crossing $short_benches $crossing
    }
    foreach crossing $tran_crossings {
        run $crossing tran ${crossing}_tran
    }
}

# TABLE
set locked [rows signoff/ankra.limits.toml]
set own [rows signoff/ankra.toml]
set byfigure {}
dict for {row figure} [dict merge $own $locked] {
    dict lappend byfigure $figure $row
}
set body {}
set csv [list "crossing,bench,figure,value,rows,limit,signoff"]
set found 0
foreach {crossing name benches} [concat \
        [concat {*}[lmap c $short_crossings {list $c $c $short_benches}]] \
        [concat {*}[lmap c $tran_crossings {list $c ${c}_tran tran}]]] {
    set verdicts [verdicts [file join $runs $name.log]]
    foreach bench $benches {
        set dir [file join $runs $name spec $bench $crossing]
        set figures [figures $dir]
        if {![dict size $figures]} {
            lappend body "| $crossing | $bench | (no figure: the run failed or did not run) | | | | |"
            lappend csv "$crossing,$bench,,,,,no figure"
            lappend failed "$bench at $crossing (see [file join $runs $name.log])"
            continue
        }
        incr found
        dict for {figure value} $figures {
            set rownames {}
            set limits {}
            set statuses {}
            if {[dict exists $byfigure $bench.$figure]} {
                foreach row [dict get $byfigure $bench.$figure] {
                    set mark [expr {[dict exists $locked $row] ? "" : " (own)"}]
                    lappend rownames $row$mark
                    if {[dict exists $verdicts $row]} {
                        lassign [dict get $verdicts $row] status limit
                        lappend limits $limit
                        lappend statuses $status
                    }
                }
            }
            set limits [lsort -unique $limits]
            set statuses [lsort -unique $statuses]
            set value [format %.6g $value]
            lappend body "| $crossing | $bench | $figure | $value | [join $rownames {, }] | [join $limits {, }] | [join $statuses {, }] |"
            lappend csv [join [list $crossing $bench $figure $value [join $rownames " "] [join $limits " "] [join $statuses " "]] ,]
        }
    }
}
if {!$found} { fail $runs "no run left a figure" }

set minutes [expr {([clock seconds] - $start) / 60.0}]
set text "# Crossings\n\n"
if {!$table_only} {
    # what the amplifier's runs simulated, as signoff sim says it
    set netlists {}
    foreach log [glob -nocomplain -directory $runs *.log] {
        set fd [open $log r]; set logtext [read $fd]; close $fd
        if {[regexp -line {^Not a sign-off\. (Configured netlists|Schematic)} $logtext -> kind]} {
            dict set netlists $kind 1
        }
    }
    switch -- [join [lsort [dict keys $netlists]]] {
        {Configured netlists} { set what "the amplifier's benches on the netlists signoff/ankra.toml configures (the extracted core), the block benches on the schematic cells" }
        Schematic { set what "the amplifier's benches on the schematic cells, as are the block benches" }
        default { fail $runs "the runs do not say which netlists they simulated: [dict keys $netlists]" }
    }
    append text [format "Made by `make crossings` in %.1f minutes; %s.\n\n" $minutes $what]
}
set corners [corners $config]
append text "| crossing | silicon, supply, junction, passives |\n|---|---|\n"
foreach crossing $short_crossings {
    if {![dict exists $corners $crossing]} { fail $config "no corner $crossing" }
    append text "| $crossing | [dict get $corners $crossing] |\n"
}
append text "\ntran ran at [join $tran_crossings {, }].\n\n"
append text "| crossing | bench | figure | value | rows | limit | signoff |\n|---|---|---|---|---|---|---|\n"
append text [join $body \n]\n
if {[llength $failed]} {
    append text "\nNo figure from: [join $failed {, }]\n"
}
spit [file join $out table.md] $text
spit [file join $out table.csv] [join $csv \n]\n
puts "crossings: [file join $out table.md]"
if {!$table_only} { puts [format "crossings: %.1f minutes" $minutes] }
if {[llength $failed]} {
    puts stderr "$prog: no figure from [join $failed {, }]"
    exit 1
}
