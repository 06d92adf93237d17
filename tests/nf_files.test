# nf_good.dat: F = 1.5, 2, 2.5, 4, 4 at 1, 3, 5, 8, 10 GHz as
# inoise = sqrt(4 k T0 Rs F) to 13 digits (onoise unused). Each faulty file
# is nf_good.dat with one fault.
proc nf_file {name args} {
    ankra::script nf.tcl {*}$args [ankra::case $name]
}

test nf-file-good {hand values at 290 K, band edges interpolated} -body {
    set f [ankra::figures [nf_file nf_good.dat -temp 16.85]]
    set bad {}
    # 3.1 GHz: F = 2 + 0.5 * 0.1/2 = 2.025 -> 3.064250 dB (the least)
    ankra::near bad $f nf_min_db 3.064250 1e-5
    # 7 GHz: F = 2.5 + 1.5 * 2/3 = 3.5 -> 5.440680 dB (the largest; the
    # nearest rows read 2.5 and 4)
    ankra::near bad $f nf_max_db 5.440680 1e-5
    # 5 GHz: F = 2.5 -> 3.979400 dB
    ankra::near bad $f nf_5g_db 3.979400 1e-5
    set bad
} -result {}

test nf-file-temp-85 {the same file read as a run at 85 C} -body {
    set f [ankra::figures [nf_file nf_good.dat -temp 85]]
    set bad {}
    # F' = 1 + (inoise^2 - 4kT Rs)/(4kT0 Rs) = 1 + F - T/T0, T/T0 = 358.15/290
    # = 1.235: 3.1 GHz 1 + 2.025 - 1.235 = 1.790 -> 2.528530 dB
    ankra::near bad $f nf_min_db 2.528530 1e-5
    # 7 GHz: 1 + 3.5 - 1.235 = 3.265 -> 5.138832 dB
    ankra::near bad $f nf_max_db 5.138832 1e-5
    # 5 GHz: 1 + 2.5 - 1.235 = 2.265 -> 3.550682 dB
    ankra::near bad $f nf_5g_db 3.550682 1e-5
    set bad
} -result {}

test nf-file-signoff-env {no FILE, no -temp: reads $SIGNOFF_DIR/nf.dat at $SIGNOFF_TEMP} -body {
    set dir [ankra::rundir nf-file-signoff-env]
    file copy [ankra::case nf_good.dat] [file join $dir nf.dat]
    set f [ankra::figures [ankra::script nf.tcl -env [list SIGNOFF_DIR $dir SIGNOFF_TEMP 85]]]
    set bad {}
    ankra::near bad $f nf_min_db 2.528530 1e-5     ;# as nf-file-temp-85
    ankra::near bad $f nf_max_db 5.138832 1e-5
    set bad
} -result {}

test nf-file-temp-option-first {-temp wins over SIGNOFF_TEMP} -body {
    set f [ankra::figures [ankra::script nf.tcl -env {SIGNOFF_TEMP 85} \
        -temp 16.85 [ankra::case nf_good.dat]]]
    set bad {}
    ankra::near bad $f nf_min_db 3.064250 1e-5     ;# as nf-file-good
    set bad
} -result {}

test nf-file-rs-100 {the same file read with a 100 ohm source} -body {
    set f [ankra::figures [nf_file nf_good.dat -temp 16.85 -rs 100]]
    set bad {}
    # inoise^2 = 4kT0 50 F: F'' = 1 + (4kT0 50 F - 4kT0 100)/(4kT0 100) = F/2
    ankra::near bad $f nf_min_db 0.053950 1e-5     ;# 2.025/2 = 1.0125
    ankra::near bad $f nf_max_db 2.430380 1e-5     ;# 3.5/2 = 1.75
    ankra::near bad $f nf_5g_db  0.969100 1e-5     ;# 2.5/2 = 1.25
    set bad
} -result {}

# FAULTS

test nf-fail-no-temperature {neither -temp nor SIGNOFF_TEMP} -body {
    ankra::refused [nf_file nf_good.dat] {^nf\.tcl: no temperature: } {SIGNOFF_TEMP}
} -result {}

test nf-fail-garbled-signoff-temp {SIGNOFF_TEMP that is not a number} -body {
    ankra::refused [ankra::script nf.tcl -env {SIGNOFF_TEMP hot} [ankra::case nf_good.dat]] \
        {^nf\.tcl: SIGNOFF_TEMP: garbled value 'hot'}
} -result {}

test nf-fail-below-absolute-zero {-temp -300} -body {
    ankra::refused [nf_file nf_good.dat -temp -300] {^nf\.tcl: -temp: .*below absolute zero}
} -result {}

test nf-fail-no-input {no FILE and no SIGNOFF_DIR} -body {
    ankra::refused [ankra::script nf.tcl -temp 27] {^nf\.tcl: } {SIGNOFF_DIR is not set}
} -result {}

test nf-fail-missing {a missing file} -body {
    ankra::refused [nf_file nf_no_such_file.dat -temp 27] {nf_no_such_file\.dat: no such file}
} -result {}

test nf-fail-empty {an empty file} -body {
    ankra::refused [nf_file nf_empty.dat -temp 27] {nf_empty\.dat: empty file}
} -result {}

test nf-fail-header-only {a header without rows} -body {
    ankra::refused [nf_file nf_header_only.dat -temp 27] {nf_header_only\.dat: header without rows}
} -result {}

test nf-fail-no-header {rows without the header line} -body {
    ankra::refused [nf_file nf_no_header.dat -temp 27] {nf_no_header\.dat: line 1: no header line}
} -result {}

test nf-fail-truncated {a row cut after 2 columns} -body {
    ankra::refused [nf_file nf_truncated.dat -temp 27] {nf_truncated\.dat: line 4: truncated row: 2 columns, expected 3}
} -result {}

test nf-fail-garbled-word {a value with a letter O for a zero} -body {
    ankra::refused [nf_file nf_garbled_word.dat -temp 27] {nf_garbled_word\.dat: line 4: garbled value}
} -result {}

test nf-fail-garbled-nan {a nan value} -body {
    ankra::refused [nf_file nf_garbled_nan.dat -temp 27] {nf_garbled_nan\.dat: line 4: value 'nan' is not finite}
} -result {}

test nf-fail-negative {a negative noise density} -body {
    ankra::refused [nf_file nf_negative.dat -temp 27] {nf_negative\.dat: line 4: negative noise density}
} -result {}

test nf-fail-falling {5 GHz written before 3 GHz} -body {
    ankra::refused [nf_file nf_falling.dat -temp 27] {nf_falling\.dat: line 4: frequencies not rising}
} -result {}

test nf-fail-band-not-covered {the grid ends at 5 GHz, under the band's 7 GHz} -body {
    ankra::refused [nf_file nf_short.dat -temp 27] {nf_short\.dat: band \(-band\) .*not covered}
} -result {}

test nf-fail-at-not-covered {-at 12 GHz, past the grid} -body {
    ankra::refused [nf_file nf_good.dat -temp 27 -at 12e9] {nf_good\.dat: -at .*not covered}
} -result {}

test nf-fail-rs-zero {-rs 0} -body {
    ankra::refused [nf_file nf_good.dat -temp 27 -rs 0] {^nf\.tcl: -rs: source resistance must be positive}
} -result {}

cleanupTests
