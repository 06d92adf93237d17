source [file join $ankra::root scripts twotone.tcl]

# HELPERS
# y = A1 x + A3 x^3 of two tones of amplitude A at 4.96 and 5.04 GHz, every
# 2 ps over 4 to 16.5 ns
proc twotone_rows {a a1 a3} {
    set rows {}
    for {set k 2000} {$k <= 8250} {incr k} {
        set t [expr {$k * 2e-12}]
        set x [expr {$a * (cos(2 * $::pi * 4.96e9 * $t) + cos(2 * $::pi * 5.04e9 * $t))}]
        lappend rows [list $t [expr {$a1 * $x + $a3 * $x * $x * $x}]]
    }
    return $rows
}

# -20 dBm a tone: A^2 = 2 * 50 * 1e-5. IIP3 of +5 dBm: A_IIP3^2 = (4/3) |a1/a3|
# = 2 * 50 * 10^0.5 * 1e-3, so a3 = -(4/3) * 3 / 0.31623 = -12.649
test twotone-cubic {a cubic with a known IIP3 of +5 dBm} -body {
    set iip3 [twotone_iip3 [twotone_rows [expr {sqrt(1e-3)}] 3.0 -12.649] -20 4.96e9 5.04e9 4e-9 16.5e-9]
    expr {abs($iip3 - 5.0) < 0.05}
} -result 1

test twotone-level {the same cubic read as -10 dBm tones gives 10 dB more} -body {
    set iip3 [twotone_iip3 [twotone_rows [expr {sqrt(1e-3)}] 3.0 -12.649] -10 4.96e9 5.04e9 4e-9 16.5e-9]
    expr {abs($iip3 - 15.0) < 0.05}
} -result 1

test twotone-linear {a linear output has no product to read} -body {
    twotone_iip3 [twotone_rows [expr {sqrt(1e-3)}] 3.0 0.0] -20 4.96e9 5.04e9 4e-9 16.5e-9
} -returnCodes error -result {no tone or no third-order product in the output}

test twotone-missing {a run folder without the runs fails as a program} -body {
    set dir [ankra::rundir twotone_empty]
    ankra::refused [ankra::script twotone.tcl $dir] {twotone.tcl: .*twotone_hg.dat: no such file}
} -result {}

cleanupTests
