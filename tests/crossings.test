proc crossings_table {name runs} {
    set out [ankra::rundir $name]
    set res [ankra::script crossings.tcl -table [ankra::case $runs] $out]
    list $res [file join $out table.md]
}

proc table_rows {path} {
    set fd [open $path r]
    set rows {}
    foreach line [split [read $fd] \n] {
        if {[regexp {^\| (\S+) \| (\S+) \| (\S+) \| ([^|]*) \| ([^|]*) \| ([^|]*) \| ([^|]*) \|$} $line -> c b f v r l s]} {
            dict set rows $c/$b/$f [list [string trim $v] [string trim $r] [string trim $l] [string trim $s]]
        }
    }
    close $fd
    return $rows
}

test crossings-table {figures, their rows' limits and signoff's verdicts, per crossing and bench} -body {
    lassign [crossings_table crossings-table crossings_runs] res table
    set bad {}
    set rows [table_rows $table]
    foreach {key value row limit verdict} {
        ss_cold_lo/sp_hg/s21_min_db 9.1896 s21_hg {at least 7} {met on the schematic}
        ss_cold_lo/sp_lp/s21_min_db 2.9 s21_lp {at least 3} {missed on the schematic}
        ss_cold_lo/sp_hg/s21_ripple_db 0.86114 flat_hg {at most 1} {met on the schematic}
        ss_cold_lo/bias_op/i_c1 -0.0033473 {} {} {}
        ss_cold_lo/bias_op/i_cell_hg_ma 3.3473 {} {} {}
    } {
        if {![dict exists $rows $key]} { lappend bad "no line for $key"; continue }
        lassign [dict get $rows $key] v r l s
        if {$v ne $value} { lappend bad "$key: value $v, expected $value" }
        if {$row ne "" && $row ni [split [string map {{, } ,} $r] ,]} { lappend bad "$key: rows '$r' lack $row" }
        if {$row eq "" && $r ne ""} { lappend bad "$key: rows '$r', expected none" }
        if {$l ne $limit} { lappend bad "$key: limit '$l', expected '$limit'" }
        if {$s ne $verdict} { lappend bad "$key: verdict '$s', expected '$verdict'" }
    }
    foreach key {ss_cold_lo/bias_op/settle_hg_pct ss_cold_lo/bias_op/No} {
        if {[dict exists $rows $key]} { lappend bad "a line that is no figure became $key" }
    }
    set bad
} -result {}

test crossings-table-missing-run {a crossing that did not run is listed, and the table fails} -body {
    lassign [crossings_table crossings-table-missing-run crossings_runs] res table
    set fd [open $table r]
    set text [read $fd]
    close $fd
    list [dict get $res code] \
        [regexp {\| tt_hot_lo \| nf_hg \| \(no figure: the run failed or did not run\) \|} $text] \
        [regexp {^crossings\.tcl: no figure from .*nf_hg at tt_hot_lo} [dict get $res err]]
} -result {1 1 1}

test crossings-fail-no-figure {runs that left no figure at all} -body {
    ankra::refused [lindex [crossings_table crossings-fail-no-figure crossings_empty] 0] {no run left a figure}
} -result {}

test crossings-fail-no-runs {a runs folder that does not exist} -body {
    ankra::refused [ankra::script crossings.tcl -table [ankra::case no_such_runs] \
        [ankra::rundir crossings-fail-no-runs]] {no such folder}
} -result {}

cleanupTests
