set prog nf_drawn.tcl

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
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP} {
    if {![info exists env($name)] || $env($name) eq ""} { fail "$name is not set (run by signoff as a command bench)" }
}
set root [pwd]
set dir $env(SIGNOFF_DIR)
set schematic [file join $root build ankra_cell.spice]
foreach path [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $schematic benches/nf_hg.sp benches/nf.sp spice/ankra.spice] {
    if {![file exists $path]} { fail "no $path" }
}

# CELLS
# The schematic ankra_cell with the drawn cell's wiring capacitors, and
# every other cell as signoff gives it
set cells [file join $dir cells_drawn.spice]
if {[catch {exec tclsh scripts/netcaps.tcl -cell ankra_cell $schematic $env(SIGNOFF_NETLIST) $cells} counts]} {
    fail "netcaps.tcl failed: $counts"
}
if {![regexp -line {^caps_taken = (\d+)$} $counts -> taken] || ![regexp -line {^caps_left = (\d+)$} $counts -> left]} {
    fail "netcaps.tcl printed no counts: $counts"
}

# The kit's pre_layout=1, the schematic default, adds its own estimate of
# gate overlap and fringe; with the drawn wiring beside it that would count
# twice, so the cell's transistors take pre_layout=0, as extracted ones do.
set text [slurp $cells]
set out {}
set inside 0
foreach line [split $text \n] {
    if {[regexp -nocase {^\.subckt\s+ankra_cell\s} $line]} { set inside 1 }
    if {$inside && [regexp -nocase {^x\S*(\s+\S+){4}\s+sg13_lv_(n|p)mos\s} $line]
            && ![regexp -nocase {\mpre_layout\s*=} $line]} {
        append line " pre_layout=0"
        incr marked
    }
    if {[regexp -nocase {^\.ends} $line]} { set inside 0 }
    lappend out $line
}
if {![info exists marked]} { fail "no transistor of ankra_cell found in $cells" }
set fd [open $cells w]
puts -nonewline $fd [join $out \n]
close $fd

# DECK
# benches/nf_hg.sp as it stands, with the body it includes written in place
set deck [list "* ANKRA noise figure, schematic cell with the drawn wiring (bench nf_hg_drawn)" \
              ".include $env(SIGNOFF_HEADER)" ".include $cells"]
set bodies 0
foreach line [lrange [split [slurp benches/nf_hg.sp] \n] 1 end] {
    if {[regexp -nocase {^\.include\s+benches/nf\.sp\s*$} $line]} {
        incr bodies
        lappend deck {*}[split [string trimright [slurp benches/nf.sp] \n] \n]
        continue
    }
    lappend deck $line
}
if {$bodies != 1} { fail "benches/nf_hg.sp includes benches/nf.sp $bodies times, not once" }
set found 0
foreach line $deck {
    if {[regexp -nocase {^xdut\s.*\sankra\s*$} $line]} { incr found }
}
if {$found != 1} { fail "benches/nf_hg.sp with benches/nf.sp has $found instance lines of ankra (xdut ... ankra), not one" }
set fd [open [file join $dir nf_drawn.sp] w]
puts $fd [join $deck \n]
close $fd

# Own start-up file: the kit's compiled models, one thread, and the project
# root for the deck's relative includes
set fd [open [file join $dir .spiceinit] w]
puts $fd "set num_threads=1"
set kit [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set models [lsort [glob -nocomplain -directory $kit/ihp-sg13g2/libs.tech/ngspice/osdi *.osdi]]
if {![llength $models]} { fail "no compiled device models under $kit/ihp-sg13g2/libs.tech/ngspice/osdi" }
foreach osdi $models { puts $fd "osdi $osdi" }
puts $fd "setcs sourcepath = ( \$sourcepath $root )"
close $fd

# RUN
cd $dir
file delete -force nf.dat
set env(SPICE_USERINIT_DIR) $dir
set code [catch {exec ngspice -b nf_drawn.sp > run.log 2>@1} msg]
set log [slurp run.log]
if {$code} { fail "ngspice failed, see [file join $dir run.log]: $msg" }
if {[regexp -line -nocase {^\s*error.*$} $log bad]} { fail "ngspice reported an error, see [file join $dir run.log]: $bad" }
if {![file exists nf.dat] || [file size nf.dat] == 0} { fail "ngspice wrote no nf.dat, see [file join $dir run.log]" }
cd $root
if {[catch {exec tclsh scripts/nf.tcl [file join $dir nf.dat]} figures]} {
    fail "nf.tcl failed: $figures"
}

puts $figures
puts $counts
if {$taken + $left == 0} {
    puts "nf_hg_drawn: ankra_cell in $env(SIGNOFF_NETLIST) has no wiring capacitor (the schematic cell, not drawn yet), so this noise figure is the schematic's"
}
