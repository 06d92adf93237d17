# sp_good.dat: S11 = 0.1, S21 = -0.5, S12 = 0.05, S22 = 0.2j at 0.1, 1, 3, 5,
# 8 and 20 GHz, so that a swapped column or port, or re and im read the wrong
# way, moves a figure. Each faulty file is sp_good.dat with one fault.
proc sp_file {name args} {
    ankra::script sparam.tcl {*}$args [ankra::case $name]
}

test sparam-file-good {hand values: constant S-parameters} -body {
    set f [ankra::figures [sp_file sp_good.dat]]
    set bad {}
    ankra::near bad $f s21_min_db -6.020600 1e-5    ;# 20 log10 0.5
    ankra::near bad $f s21_max_db -6.020600 1e-5
    ankra::near bad $f s21_ripple_db 0.0 1e-6
    ankra::near bad $f s21_5g_db  -6.020600 1e-5
    ankra::near bad $f s11_max_db -20.0 1e-5        ;# 20 log10 0.1
    ankra::near bad $f s22_max_db -13.979400 1e-5   ;# 20 log10 |0.2j|
    # D = S11 S22 - S12 S21 = 0.1 * 0.2j - 0.05 * (-0.5) = 0.025 + 0.02j,
    # |D| = sqrt(0.000625 + 0.0004) = 0.0320156
    ankra::near bad $f delta_max 0.0320156 1e-6
    # K = (1 - 0.01 - 0.04 + 0.001025) / (2 * 0.025) = 0.951025/0.05 = 19.0205
    # (S22 read as 0.2 real would give D = 0.045, K = 19.0405)
    ankra::near bad $f k_min 19.0205 1e-4
    set bad
} -result {}

test sparam-file-interp {band edges and -at interpolated linearly on the complex S-parameters} -body {
    # Two rows: 1 GHz: S11 = 0.3, S21 = 0.4, S12 = 0.1, S22 = 0.1j;
    #           9 GHz: S11 = 0.1, S21 = 0.8j, S12 = 0.1, S22 = 0.3j.
    # t = (f - 1 GHz)/8 GHz: 0.2625 at 3.1 GHz, 0.5 at 5 GHz, 0.75 at 7 GHz.
    set f [ankra::figures [sp_file sp_interp.dat -kband {1e9 9e9}]]
    set bad {}
    # S21(3.1 GHz) = 0.4 * 0.7375 + 0.8j * 0.2625 = 0.295 + 0.21j,
    # |S21|^2 = 0.131125 -> 10 log10 0.131125 = -8.823145 dB
    # (the least: |S21|^2 = 0.16 (1-t)^2 + 0.64 t^2 is least at t = 0.2,
    # outside the band; a magnitude interpolation would read 0.505, -5.934 dB)
    ankra::near bad $f s21_min_db -8.823145 1e-5
    # S21(7 GHz) = 0.1 + 0.6j, |S21|^2 = 0.37 -> -4.317983 dB
    ankra::near bad $f s21_max_db -4.317983 1e-5
    # S21(5 GHz) = 0.2 + 0.4j, |S21|^2 = 0.2 -> -6.989700 dB
    ankra::near bad $f s21_5g_db -6.989700 1e-5
    # S11(3.1 GHz) = 0.3 - 0.2 * 0.2625 = 0.2475 -> -12.128496 dB
    # (the nearest grid point would read 0.3, -10.46 dB)
    ankra::near bad $f s11_max_db -12.128496 1e-5
    # S22(7 GHz) = (0.1 + 0.2 * 0.75)j = 0.25j -> -12.041200 dB
    ankra::near bad $f s22_max_db -12.041200 1e-5
    set bad
} -result {}

test sparam-file-signoff-dir {no FILE: reads $SIGNOFF_DIR/sp.dat} -body {
    set dir [ankra::rundir sparam-file-signoff-dir]
    file copy [ankra::case sp_good.dat] [file join $dir sp.dat]
    set f [ankra::figures [ankra::script sparam.tcl -env [list SIGNOFF_DIR $dir]]]
    set bad {}
    ankra::near bad $f s21_min_db -6.020600 1e-5    ;# as sparam-file-good
    ankra::near bad $f k_min 19.0205 1e-4
    set bad
} -result {}

# FAULTS

test sparam-fail-no-input {no FILE and no SIGNOFF_DIR} -body {
    ankra::refused [ankra::script sparam.tcl] {^sparam\.tcl: } {SIGNOFF_DIR is not set}
} -result {}

test sparam-fail-missing {a missing file} -body {
    ankra::refused [sp_file sp_no_such_file.dat] {sp_no_such_file\.dat: no such file}
} -result {}

test sparam-fail-missing-in-signoff-dir {SIGNOFF_DIR without sp.dat} -body {
    set dir [ankra::rundir sparam-fail-missing-in-signoff-dir]
    ankra::refused [ankra::script sparam.tcl -env [list SIGNOFF_DIR $dir]] {sp\.dat: no such file}
} -result {}

test sparam-fail-empty {an empty file} -body {
    ankra::refused [sp_file sp_empty.dat] {sp_empty\.dat: empty file}
} -result {}

test sparam-fail-header-only {a header without rows} -body {
    ankra::refused [sp_file sp_header_only.dat] {sp_header_only\.dat: header without rows}
} -result {}

test sparam-fail-no-header {rows without the header line} -body {
    ankra::refused [sp_file sp_no_header.dat] {sp_no_header\.dat: line 1: no header line}
} -result {}

test sparam-fail-wrong-header {a header with S21 before S11} -body {
    ankra::refused [sp_file sp_wrong_header.dat] {sp_wrong_header\.dat: line 1: header .*expected}
} -result {}

test sparam-fail-truncated {the last row cut after 7 columns} -body {
    ankra::refused [sp_file sp_truncated.dat] {sp_truncated\.dat: line 7: truncated row: 7 columns, expected 9}
} -result {}

test sparam-fail-extra-column {rows of 10 columns} -body {
    ankra::refused [sp_file sp_extra_column.dat] {sp_extra_column\.dat: line 2: malformed row: 10 columns}
} -result {}

test sparam-fail-garbled-word {a value with a letter O for a zero} -body {
    ankra::refused [sp_file sp_garbled_word.dat] {sp_garbled_word\.dat: line 5: garbled value}
} -result {}

test sparam-fail-garbled-nan {a nan value} -body {
    ankra::refused [sp_file sp_garbled_nan.dat] {sp_garbled_nan\.dat: line 5: value 'nan' is not finite}
} -result {}

test sparam-fail-garbled-inf {a -inf value} -body {
    ankra::refused [sp_file sp_garbled_inf.dat] {sp_garbled_inf\.dat: line 5: value '-inf' is not finite}
} -result {}

test sparam-fail-falling {5 GHz written before 3 GHz} -body {
    ankra::refused [sp_file sp_falling.dat] {sp_falling\.dat: line 5: frequencies not rising}
} -result {}

test sparam-fail-repeated {3 GHz written twice} -body {
    ankra::refused [sp_file sp_repeated.dat] {sp_repeated\.dat: line 5: frequencies not rising}
} -result {}

test sparam-fail-band-not-covered {the grid ends at 5 GHz, under the band's 7 GHz} -body {
    ankra::refused [sp_file sp_short.dat] {sp_short\.dat: band \(-band\) .*not covered}
} -result {}

test sparam-fail-kband-not-covered {a K band reaching 30 GHz, past the grid's 20 GHz} -body {
    ankra::refused [sp_file sp_good.dat -kband {1e8 3e10}] {sp_good\.dat: K band \(-kband\) .*not covered}
} -result {}

test sparam-fail-at-not-covered {-at 30 GHz, past the grid} -body {
    ankra::refused [sp_file sp_good.dat -at 3e10] {sp_good\.dat: -at .*not covered}
} -result {}

test sparam-fail-s12-zero {S12 = 0 at 1 GHz, inside the K band} -body {
    ankra::refused [sp_file sp_s12_zero.dat] {sp_s12_zero\.dat: S12\*S21 is 0 at 1000000000 Hz}
} -result {}

test sparam-fail-s21-zero {S21 = 0 at 5 GHz, where its dB is needed} -body {
    ankra::refused [sp_file sp_s21_zero.dat] {sp_s21_zero\.dat: S21 is exactly 0 at 5000000000 Hz}
} -result {}

test sparam-fail-band-reversed {-band with LO above HI} -body {
    ankra::refused [sp_file sp_good.dat -band {7e9 3.1e9}] {^sparam\.tcl: -band: needs 0 < LO < HI}
} -result {}

test sparam-fail-band-garbled {-band that is not two numbers} -body {
    ankra::refused [sp_file sp_good.dat -band {3.1e9}] {^sparam\.tcl: -band: expected two frequencies}
} -result {}

test sparam-fail-unknown-option {an option that does not exist} -body {
    ankra::refused [sp_file sp_good.dat -bnad {3.1e9 7e9}] {^sparam\.tcl: -bnad: unknown argument}
} -result {}

cleanupTests
