set prog characterise.tcl
set usage "usage: tclsh scripts/characterise.tcl ?-benches LIST? ?-table RUNS? ?-out DIR? ?-nopng?"

source [file join [file dirname [info script]] wrdata.tcl]

proc slurp {path} {
    if {![file exists $path]} { fail $path "no such file" }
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

set config benches/characterise.toml
set runs build/characterise/runs
set out doc
set benches {sp_hg sp_lp nf_hg nf_lp power model}
set cores {build/merged/ankra_cell.spice build/merged/ankra_bias.spice}

# OPTIONS
set table_only 0
set draw 1
set given_benches 0
for {set i 0} {$i < [llength $argv]} {incr i} {
    set option [lindex $argv $i]
    switch -- $option {
        -benches - -table - -out {
            if {$i + 1 >= [llength $argv]} { fail $option "needs a value; $usage" }
            set value [lindex $argv [incr i]]
            switch -- $option {
                -benches { set benches $value; set given_benches 1 }
                -table { set runs $value; set table_only 1 }
                -out { set out $value }
            }
        }
        -nopng { set draw 0 }
        default { fail $option "unknown argument; $usage" }
    }
}
if {$table_only && $given_benches} { fail -benches "a table is made from the benches that its runs ran; $usage" }
if {![llength $benches]} { fail -benches "no bench given" }

# COLUMNS
# Heading, bench, figure, format and which end is the worst
set columns(hg) {
    {"S21 least (dB)" sp_hg s21_min_db %.2f least}
    {"S21 at 5 GHz (dB)" sp_hg s21_5g_db %.2f least}
    {"ripple (dB)" sp_hg s21_ripple_db %.2f most}
    {"S11 most (dB)" sp_hg s11_max_db %.1f most}
    {"S22 most (dB)" sp_hg s22_max_db %.1f most}
    {"K least" sp_hg k_min %.2f least}
    {"NF most (dB)" nf_hg nf_max_db %.2f most}
    {"NF at 5 GHz (dB)" nf_hg nf_5g_db %.2f most}
    {"power (mW)" power p_hg_mw %.2f most}
    {"IIP3 (dBm)" model iip3_dbm %.1f least}
}
set columns(lp) {
    {"S21 least (dB)" sp_lp s21_min_db %.2f least}
    {"S21 at 5 GHz (dB)" sp_lp s21_5g_db %.2f least}
    {"ripple (dB)" sp_lp s21_ripple_db %.2f most}
    {"S11 most (dB)" sp_lp s11_max_db %.1f most}
    {"S22 most (dB)" sp_lp s22_max_db %.1f most}
    {"K least" sp_lp k_min %.2f least}
    {"NF most (dB)" nf_lp nf_max_db %.2f most}
    {"NF at 5 GHz (dB)" nf_lp nf_5g_db %.2f most}
    {"power (mW)" power p_lp_mw %.2f most}
    {"IIP3 (dBm)" model iip3_lp_dbm %.1f least}
}
set modes {hg "High gain (MODE = 1)" lp "Low power (MODE = 0)"}

# POINTS
# The corners of the configuration itself, in its order: name -> fields
proc corners {path} {
    set corners {}
    set name ""
    set fields {}
    set incorner 0
    foreach line [concat [split [slurp $path] \n] {[[end]]}] {
        if {[regexp {^\s*\[\[} $line]} {
            if {$name ne ""} {
                foreach key {process vdd temp} {
                    if {![dict exists $fields $key]} { fail $path "corner $name has no $key" }
                }
                dict set corners $name $fields
            }
            set name ""
            set fields {}
            set incorner [regexp {^\s*\[\[corner\]\]} $line]
            continue
        }
        if {$incorner && [regexp {^\s*(\w+)\s*=\s*"?([^"]*?)"?\s*$} $line -> key value]} {
            if {$key eq "name"} { set name $value } else { dict set fields $key $value }
        }
    }
    if {![dict size $corners]} { fail $path "no corner" }
    return $corners
}

proc conditions {fields} {
    set passives [expr {[dict exists $fields res] ? "[dict get $fields res] passives" : "typical passives"}]
    return "[dict get $fields process], [dict get $fields vdd] V, [dict get $fields temp] C, $passives"
}

# The point at given silicon, supply and temperature
proc point {process vdd temp} {
    dict for {name fields} $::points {
        if {[dict get $fields process] eq $process && [dict get $fields vdd] == $vdd
                && [dict get $fields temp] == $temp} {
            return $name
        }
    }
    fail $::config "no corner at $process, $vdd V, $temp C"
}

set points [corners $config]

# RUN RECORD
proc record {path} {
    set record {}
    foreach line [split [slurp $path] \n] {
        if {[string trim $line] eq ""} continue
        if {![regexp {^(\w+) (.+)$} $line -> key value]} { fail $path "unparsed line: $line" }
        dict set record $key $value
    }
    foreach key {command started commit core benches minutes} {
        if {![dict exists $record $key]} {
            fail $path "no $key[expr {$key eq "minutes" ? ": the run did not finish" : ""}]"
        }
    }
    if {![string is double -strict [dict get $record minutes]]} { fail $path "minutes is not a number" }
    return $record
}

proc git {args} {
    if {[catch {exec git {*}$args 2>@1} text]} { fail git "failed: $text" }
    return $text
}

# RUNS
# One signoff sim for each point and bench, two at a time. It exits 1 on a
# missed row too, so a run counts as failed only where a figure is missing.
proc launch {} {
    if {![llength $::queue]} return
    set ::queue [lassign $::queue point bench]
    file mkdir [file join $::runs $point]
    set log [open [file join $::runs $point $bench.log] w]
    set command [list signoff sim $::config $bench --corner $point --samples 0 \
        --out [file join $::runs $point $bench] -j 1]
    set fd [open "|$command 2>@1" r]
    fconfigure $fd -blocking 0
    fileevent $fd readable [list finished $fd $log $point $bench]
    incr ::running
}

proc finished {fd log point bench} {
    puts -nonewline $log [read $fd]
    if {![eof $fd]} return
    fconfigure $fd -blocking 1
    catch {close $fd}
    close $log
    incr ::running -1
    incr ::done
    puts "characterise: $point $bench ($::done of $::total)"
    launch
    if {!$::running} { set ::idle 1 }
}

set start [clock seconds]
if {!$table_only} {
    foreach tool {signoff ngspice git} {
        if {[auto_execok $tool] eq ""} { fail $tool "not installed" }
    }
    if {$draw && [auto_execok gnuplot] eq ""} { fail gnuplot "not installed (give -nopng for tables alone)" }
    set sums {}
    foreach core $cores {
        if {![file exists $core]} { fail $core "no such file (make layout)" }
        lappend sums "[file tail $core] md5 [string range [lindex [exec md5sum $core] 0] 0 11]"
    }
    set commit [string range [git rev-parse HEAD] 0 11]
    if {[git status --porcelain] ne ""} { append commit " with uncommitted changes" }
    file delete -force $runs
    file mkdir $runs
    set words [lmap word $argv {expr {[regexp {^[-\w./=+,]+$} $word] ? $word : "'$word'"}}]
    set lines [list "command [join [list tclsh scripts/characterise.tcl {*}$words]]" \
        "started [clock format $start -format {%Y-%m-%d %H:%M UTC} -gmt 1]" \
        "commit $commit" "core [join $sums {, }]" "benches $benches"]
    spit [file join $runs run.txt] [join $lines \n]\n

    set queue {}
    foreach point [dict keys $points] {
        foreach bench $benches { lappend queue $point $bench }
    }
    set total [expr {[llength $queue] / 2}]
    set done 0
    set running 0
    launch
    launch
    vwait idle
    lappend lines [format "minutes %.1f" [expr {([clock seconds] - $start) / 60.0}]]
    spit [file join $runs run.txt] [join $lines \n]\n
}
if {![file isdirectory $runs]} { fail $runs "no such folder" }
set run [record [file join $runs run.txt]]
set ran [dict get $run benches]

# FIGURES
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

# What became of one run: {ok FIGURES}, or {failed REASON} from signoff's
# log and ngspice's. Signoff voids a run on any ngspice error, so its result
# line decides, even where the run's own log holds figures.
proc outcome {point bench} {
    set log [file join $::runs $point $bench.log]
    if {![file exists $log]} { return [list failed "did not run (no log)"] }
    set text [slurp $log]
    if {[regexp -line {^SIGNOFF ERROR: ([^;]*)} $text -> why]} { return [list failed "signoff: $why"] }
    if {![regexp -line "^$bench $point: (.*)$" $text -> summary]} {
        return [list failed "no result line in $log"]
    }
    if {![regexp {^\w+=} $summary]} {
        regsub {;\s*see .*$} $summary {} why
        set spice [file join $::runs $point $bench spec $bench $point run.log]
        if {[file exists $spice]} {
            foreach line [split [slurp $spice] \n] {
                if {[regexp -nocase {error|undefined|singular|too small|abort} $line]
                        && ![regexp -nocase {fatal error in ngspice} $line]} {
                    append why " ([string trim $line])"
                    break
                }
            }
        }
        return [list failed [string trim $why]]
    }
    if {![regexp -line {^Not a sign-off\. (Configured netlists|Schematic)} $text -> kind]} {
        fail $log "does not say which netlists it simulated"
    }
    dict set ::netlists $kind 1
    set figures [figures [file join $::runs $point $bench spec $bench $point]]
    if {![dict size $figures]} { return [list failed "no figure in its run folder"] }
    return [list ok $figures]
}

# point -> bench -> outcome
set results {}
set failed {}
set netlists {}
foreach point [dict keys $points] {
    foreach bench [lsort -unique [concat {sp_hg sp_lp nf_hg nf_lp power model} $ran]] {
        if {$bench ni $ran} {
            dict set results $point $bench [list "not run" "left out (-benches)"]
            continue
        }
        set result [outcome $point $bench]
        dict set results $point $bench $result
        if {[lindex $result 0] eq "failed"} { lappend failed "$point, $bench: [lindex $result 1]" }
    }
}
if {[dict exists $netlists Schematic] && [dict size $netlists] > 1} {
    set simulated "the extracted core in some runs and the schematic cells in others"
    set netlist_label "extracted core and schematic, mixed"
} elseif {[dict exists $netlists Schematic]} {
    set simulated "the schematic cells"
    set netlist_label "schematic"
} elseif {[dict size $netlists]} {
    set simulated "the extracted core (the netlists that signoff/ankra.toml configures)"
    set netlist_label "extracted core"
} else {
    set simulated "nothing: no run gave a figure"
    set netlist_label "no run"
}

# One cell of a table: the figure, or what became of its bench
proc cell {point column varname} {
    upvar 1 $varname missing
    lassign $column heading bench figure format
    lassign [dict get $::results $point $bench] state detail
    switch -- $state {
        "not run" { return "not run" }
        failed {
            dict set missing $bench $detail
            return failed
        }
    }
    if {![dict exists $detail $figure]} {
        set why "printed no $figure"
        dict set missing $bench $why
        if {"$point, $bench: $why" ni $::failed} { lappend ::failed "$point, $bench: $why" }
        return failed
    }
    return [format $format [dict get $detail $figure]]
}

proc clean {text} { string map {| /} $text }

# TABLES
set body ""
set extremes {}
foreach {mode title} $modes {
    set headings [lmap c $columns($mode) {lindex $c 0}]
    append body "\n## $title\n\n"
    append body "| point | silicon, supply, junction, passives | [join $headings { | }] | not measured |\n"
    append body "|[string repeat ---| [expr {[llength $headings] + 3}]]\n"
    foreach point [dict keys $points] {
        set missing {}
        set cells [lmap column $columns($mode) {cell $point $column missing}]
        set notes [lmap {bench why} $missing {clean "$bench: $why"}]
        # worst by the figure as its bench printed it, not as rounded here
        foreach column $columns($mode) shown $cells {
            if {![string is double -strict $shown]} continue
            lassign $column heading bench figure
            set value [dict get [lindex [dict get $results $point $bench] 1] $figure]
            set key [list $mode $heading]
            if {[dict exists $extremes $key]} {
                set worst [lindex [dict get $extremes $key] 0]
                if {[lindex $column 4] eq "least" ? $value >= $worst : $value <= $worst} continue
            }
            dict set extremes $key [list $value $point]
        }
        append body "| $point | [conditions [dict get $points $point]] | [join $cells { | }] | [join $notes {; }] |\n"
    }
}

append body "\n## Worst figures\n\n| figure | worst is | high gain | at | low power | at |\n|---|---|---|---|---|---|\n"
foreach column $columns(hg) {
    set heading [lindex $column 0]
    set row "| $heading | [lindex $column 4]"
    foreach mode {hg lp} {
        if {[dict exists $extremes [list $mode $heading]]} {
            lassign [dict get $extremes [list $mode $heading]] value point
            set format [lindex $columns($mode) [lsearch -index 0 $columns($mode) $heading] 3]
            append row " | [format $format $value] | $point"
        } elseif {[lindex $columns($mode) [lsearch -index 0 $columns($mode) $heading] 1] ni $ran} {
            append row " | not run | "
        } else {
            append row " | no figure | "
        }
    }
    append body "$row |\n"
}

# CURVES
# S21 and NF over frequency at tt: over temperature at 1.2 V and over supply
# at 27 C, both modes
set k_boltzmann 1.380649e-23
set T0 290.0
set curve_notes {}
proc curve {kind mode point} {
    set bench [expr {$kind eq "s21" ? "sp_$mode" : "nf_$mode"}]
    lassign [dict get $::results $point $bench] state detail
    if {$state ne "ok"} {
        lappend ::curve_notes "$bench at $point: $state"
        return {}
    }
    set dir [file join $::runs $point $bench spec $bench $point]
    set data {}
    if {$kind eq "s21"} {
        set file [file join $dir sp.dat]
        load_table $file {frequency s_1_1 s_1_1 s_2_1 s_2_1 s_1_2 s_1_2 s_2_2 s_2_2}
        foreach f $::freqs row $::rows {
            if {$f < 1e9 || $f > 12e9} continue
            lassign $row -> -> re im
            set p [expr {$re * $re + $im * $im}]
            if {$p == 0} { fail $file "S21 is exactly 0 at [format %.12g $f] Hz" }
            lappend data [format "%.6g %.6g" [expr {$f / 1e9}] [expr {10 * log10($p)}]]
        }
    } else {
        # NF as scripts/nf.tcl takes it, at this point's temperature
        set file [file join $dir nf.dat]
        load_table $file {frequency inoise_spectrum onoise_spectrum}
        set T [expr {[dict get $::points $point temp] + 273.15}]
        set rs 50.0
        foreach f $::freqs row $::rows line $::linenos {
            set vin [lindex $row 0]
            if {$vin < 0} { fail $file "line $line: negative noise density" }
            set F [expr {1 + ($vin * $vin - 4 * $::k_boltzmann * $T * $rs) / (4 * $::k_boltzmann * $::T0 * $rs)}]
            if {$F < 1 - 1e-4} { fail $file [format "line %d: F = %.6g < 1 at %g C" $line $F [dict get $::points $point temp]] }
            lappend data [format "%.6g %.6g" [expr {$f / 1e9}] [expr {10 * log10($F)}]]
        }
    }
    if {![llength $data]} { fail $file "no point in the plotted range" }
    return $data
}

set sweeps [list \
    temperature [list [point tt 1.2 -20] "-20 C" [point tt 1.2 27] "27 C" [point tt 1.2 85] "85 C"] "tt, 1.2 V" \
    supply [list [point tt 1.08 27] "1.08 V" [point tt 1.2 27] "1.2 V" [point tt 1.32 27] "1.32 V"] "tt, 27 C"]
set plots {}
foreach kind {s21 nf} {
    foreach {sweep members held} $sweeps {
        set lines {}
        foreach mode {hg lp} {
            foreach {point label} $members {
                set data [curve $kind $mode $point]
                if {[llength $data]} { lappend lines [list $mode $label $data] }
            }
        }
        lappend plots $kind $sweep $held $lines
    }
}

proc gnuplot {path kind sweep held lines} {
    set what [expr {$kind eq "s21" ? "S21" : "noise figure"}]
    set script "set terminal pngcairo size 640,400 font \",9\"\n"
    append script "set output '$path'\n"
    append script "set title \"ANKRA $what over $sweep, $held ($::netlist_label)\"\n"
    append script "set grid\nset xlabel \"frequency (GHz)\"\n"
    if {$kind eq "s21"} {
        append script "set key bottom left opaque box\nset ylabel \"|S21| (dB)\"\nset xrange \[1:12\]\n"
    } else {
        append script "set key top left opaque box\nset ylabel \"NF (dB, IEEE, source at 290 K)\"\nset xrange \[2:10\]\n"
    }
    append script "set arrow from 3.1, graph 0 to 3.1, graph 1 nohead dt 2\n"
    append script "set arrow from 7, graph 0 to 7, graph 1 nohead dt 2\n"
    set colours {"#1f5fbf" "#208020" "#c03020"}
    set plot {}
    set n 0
    foreach line $lines {
        lassign $line mode label data
        incr n
        append script "\$c$n << EOD\n[join $data \n]\nEOD\n"
        set colour [lindex $colours [expr {($n - 1) % 3}]]
        set dash [expr {$mode eq "hg" ? 1 : 2}]
        set name [expr {$mode eq "hg" ? "high gain" : "low power"}]
        lappend plot "\$c$n u 1:2 w l lw 2 lc rgb \"$colour\" dt $dash t \"$name, $label\""
    }
    append script "plot [join $plot {, }]\n"
    if {[catch {exec gnuplot << $script 2>@1} msg]} { fail $path "gnuplot failed: $msg" }
    if {![file exists $path] || [file size $path] == 0} { fail $path "gnuplot wrote no picture" }
}

# DOCUMENT
set text "Generated by scripts/characterise.tcl from its runs; edit the generator, not this file.\n\n"
append text "# Characterisation\n\n"
append text "Run: `[dict get $run command]`, started [dict get $run started], [dict get $run minutes] minutes, "
append text "commit [dict get $run commit], extracted core [dict get $run core]; it simulated $simulated.\n\n"
append text "We ran ANKRA at [dict size $points] points: tt, ss and ff silicon (passives typical, wcs and bcs with them), "
append text "VDD 1.08, 1.2 and 1.32 V, and -20, 27 and 85 C. A point is named by its silicon, supply "
append text "(lo, nom, hi) and temperature (cold, room, hot). The S-parameter figures are taken over 3.1 to 7 GHz "
append text "and K over 0.1 to 20 GHz (sp_hg, sp_lp); NF is the IEEE noise figure with the source at 290 K "
append text "over 3.1 to 7 GHz (nf_hg, nf_lp); power is VDD times the IP's supply current plus the reference "
append text "current, at the operating point (power); IIP3 is the model's, at 5 GHz (model).\n"
append text $body
append text "\n## Curves\n\n"
set pictures {}
foreach {kind sweep held lines} $plots {
    set name ${kind}_over_$sweep.png
    if {![llength $lines]} {
        append text "No curve of $kind over $sweep: no run left its file.\n\n"
        lappend failed "plot $name: no curve"
        continue
    }
    lappend pictures $name $kind $sweep $held $lines
    if {$draw} {
        set label [expr {$kind eq "s21" ? "S21" : "NF"}]
        append text "!\[$label over $sweep, $held\](plots/$name)\n\n"
    }
}
if {!$draw} { append text "The curves were not drawn (-nopng).\n\n" }
if {[llength $curve_notes]} {
    append text "Curves left out: [join [lsort -unique $curve_notes] {, }].\n"
}
append text "\n## Not measured\n\n"
if {[llength $failed]} {
    foreach line $failed { append text "- [clean $line]\n" }
} else {
    append text "Every bench that ran gave every figure at every point.\n"
}
set left {}
foreach bench {sp_hg sp_lp nf_hg nf_lp power model} {
    if {$bench ni $ran} { lappend left $bench }
}
if {[llength $left]} { append text "\nNot run (left out with -benches): [join $left {, }].\n" }

file mkdir $out
spit [file join $out characterisation.md] $text
if {$draw} {
    file mkdir [file join $out plots]
    foreach {name kind sweep held lines} $pictures {
        gnuplot [file join $out plots $name] $kind $sweep $held $lines
    }
}
puts "characterise: [file join $out characterisation.md]"
if {!$table_only} { puts [format "characterise: %.1f minutes" [expr {([clock seconds] - $start) / 60.0}]] }
if {[llength $failed]} {
    puts stderr "$prog: [llength $failed] not measured, listed in [file join $out characterisation.md]"
    exit 1
}
