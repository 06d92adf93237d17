proc read_text {path} {
    set fd [open $path r]; set text [read $fd]; close $fd
    return $text
}

proc savelist_out {name} {
    file join [ankra::rundir $name] tran.cmd
}

test savelist-nodes {node voltages only, internal unknowns and currents left out, -also kept, analysis last} -body {
    set out [savelist_out savelist_nodes]
    set res [ankra::script savelist.tcl [ankra::case savelist_op.raw.txt] $out \
        -also l.x1.l1#branch -also {@n.x1.xm.nsg13_lv_nmos[vdss]} -- tran 1n 4e-6 0 0.93n]
    list [dict get $res code] [dict get $res out] [dict get $res err] [read_text $out]
} -result [list 0 {} {} "*ng_script
save v(a) v(x1.b) v(x1.c)
save l.x1.l1#branch @n.x1.xm.nsg13_lv_nmos\[vdss\]
tran 1n 4e-6 0 0.93n
"]

test savelist-ten-a-line {eleven nodes: ten on the first save line, one on the second} -body {
    set dir [ankra::rundir savelist_ten]
    set raw [file join $dir names.raw]
    set fd [open $raw w]
    puts $fd "Title: * eleven nodes\nPlotname: Operating Point\nFlags: real\nNo. Variables: 11\nNo. Points: 1\nVariables:"
    for {set i 0} {$i < 11} {incr i} { puts $fd "\t$i\tv(n$i)\tvoltage" }
    puts $fd "Values:"
    close $fd
    set out [file join $dir tran.cmd]
    set res [ankra::script savelist.tcl $raw $out -- op]
    list [dict get $res code] [lrange [split [read_text $out] \n] 1 2]
} -result {0 {{save v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(n8) v(n9)} {save v(n10)}}}

test savelist-ngspice {inside ngspice the transient keeps exactly the saved vectors} -body {
    set dir [ankra::spice savelist_deck.sp savelist_deck tran.raw]
    set fd [open [file join $dir tran.raw] rb]
    set names {}
    set inside 0
    while {[gets $fd line] >= 0} {
        if {$line eq "Variables:"} { set inside 1; continue }
        if {$line eq "Binary:"} break
        if {$inside} { lappend names [lindex $line 1] }
    }
    close $fd
    lsort $names
} -result {i(l1) time v(in) v(mid) v(out)}

foreach {name file args pattern} {
    missing      savelist_none.raw.txt    {-- op}      {no such file}
    binary       savelist_binary.raw.txt  {-- op}      {binary raw file}
    garbled      savelist_garbled.raw.txt {-- op}      {garbled variable line}
    count        savelist_count.raw.txt   {-- op}      {lists 7 variables, not 8}
    no-node      savelist_nonode.raw.txt  {-- op}      {no node voltage}
    no-analysis  savelist_op.raw.txt      {--}         {no analysis}
    no-dashes    savelist_op.raw.txt      {op}         {unknown option}
} {
    test savelist-fail-$name "refused: $name, and no script written" -body {
        set out [savelist_out savelist_fail_$name]
        set res [ankra::script savelist.tcl [ankra::case $file] $out {*}$args]
        concat [ankra::refused $res $pattern] [expr {[file exists $out] ? "wrote $out" : ""}]
    } -result {}
}
