# F = 1 + (inoise^2 - 4kT Rs)/(4kT0 Rs). ngspice's Boltzmann constant differs
# from the script's by 3.5e-7 (2e-6 dB), and band-edge interpolation moves
# these figures by under 2e-5 dB.
proc nf_run {deck name args} {
    set dir [ankra::spice $deck $name nf.dat]
    ankra::script nf.tcl {*}$args [file join $dir nf.dat]
}

test nf-pad6-quiet {matched 6 dB pad at 290 K, noiseless load: NF = 6.02 dB} -body {
    set f [ankra::figures [nf_run nf_pad6_quiet.sp nf-pad6-quiet -temp 16.85]]
    set bad {}
    # A matched attenuator of loss L at T0 has F = L. With the typed resistors
    # (16.6667, 66.6667 ohm): the EMF reaches the output as
    # H = 0.5 * 0.49999975 = 0.249999875; source and pad are 50.00005 ohm at
    # the output, so 4kT0 * 50.00005 * (50/100.00005)^2 = 4kT0 * 12.5
    # on the node; referred back: F = 12.5/(H^2 * 50) = 4.000004
    # -> 6.020604 dB (6.0206 for the exact pad), held to 0.001 dB.
    foreach n {nf_max_db nf_min_db nf_5g_db} { ankra::near bad $f $n 6.020604 0.001 }
    set bad
} -result {}

test nf-pad6-noisy-load {the same pad with a noisy 50 ohm load reads F = 8, 9.03 dB} -body {
    set f [ankra::figures [nf_run nf_pad6_noisy.sp nf-pad6-noisy-load -temp 16.85]]
    set bad {}
    # At the output node the pad and source are 50 ohm at T0 (4kT0 * 50 of
    # EMF noise) and the load another 50 ohm: 4kT0 * (50 || 50) = 4kT0 * 25
    # on the node. Referred to the EMF (H = 1/4): 4kT0 * 25 * 16 = 4kT0 * 400,
    # F = 400/50 = 8 -> 9.030900 dB; with the typed resistors F = 8.000012
    # -> 9.030906 dB.
    foreach n {nf_max_db nf_min_db nf_5g_db} { ankra::near bad $f $n 9.030906 0.001 }
    set bad
} -result {}

test nf-pad6-quiet-27c {the quiet pad at 27 C: F = 1 + (L - 1) T/T0} -body {
    set f [ankra::figures [nf_run nf_pad6_quiet_27c.sp nf-pad6-quiet-27c -temp 27]]
    set bad {}
    # Every resistor at T = 300.15 K: inoise^2 = L * 4kT Rs, L = 4.000004, so
    # F = 1 + (L - 1) * 300.15/290 = 4.105004 -> 6.133136 dB
    # (T0 in place of T: 6.020604 dB; T in place of T0 as well: 6.170 dB).
    foreach n {nf_max_db nf_min_db nf_5g_db} { ankra::near bad $f $n 6.133136 0.001 }
    set bad
} -result {}

test nf-through-85c {source straight into a noiseless load at 85 C: NF = 0 dB} -body {
    set f [ankra::figures [nf_run nf_through_85c.sp nf-through-85c -temp 85]]
    set bad {}
    # inoise^2 = 4kT Rs exactly: F = 1 -> 0 dB. A script that took T0 for T
    # would read 10 log10(358.15/290) = 0.916670 dB.
    foreach n {nf_max_db nf_min_db nf_5g_db} { ankra::near bad $f $n 0.0 0.001 }
    set bad
} -result {}

# For a noisy R in series with a reactance X from the output node to ground,
# source Rs into the same node, noiseless load: R's noise EMF reaches the
# node as the source's does, times Rs/(R + jX), so referred to the source EMF
#   F = 1 + R Rs / (R^2 + X^2)      (at T = T0; the load does not enter).

test nf-shunt-rc-rising {R + C branch: NF rises across the band, worst at 7 GHz} -body {
    set f [ankra::figures [nf_run nf_shunt_rc.sp nf-shunt-rc-rising -temp 16.85]]
    set bad {}
    # X = 1/(w 0.6366 pF), R = Rs = 50 ohm:
    # 7 GHz: X = 35.7154, F = 1 + 2500/3775.59 = 1.662148 -> 2.206698 dB (max)
    ankra::near bad $f nf_max_db 2.206698 0.001
    # 3.1 GHz: X = 80.6477, F = 1 + 2500/9004.05 = 1.277653 -> 1.064129 dB (min)
    ankra::near bad $f nf_min_db 1.064129 0.001
    # 5 GHz: X = 50.0016, F = 1 + 2500/5000.16 = 1.499984 -> 1.760868 dB
    ankra::near bad $f nf_5g_db 1.760868 0.001
    set bad
} -result {}

test nf-shunt-rl-falling {R + L branch: NF falls across the band, worst at 3.1 GHz} -body {
    set f [ankra::figures [nf_run nf_shunt_rl.sp nf-shunt-rl-falling -temp 16.85]]
    set bad {}
    # X = w 1.5915 nH, R = Rs = 50 ohm:
    # 3.1 GHz: X = 30.9990, F = 1 + 2500/3460.94 = 1.722347 -> 2.361207 dB (max)
    ankra::near bad $f nf_max_db 2.361207 0.001
    # 7 GHz: X = 69.9978, F = 1 + 2500/7399.70 = 1.337852 -> 1.264080 dB (min)
    ankra::near bad $f nf_min_db 1.264080 0.001
    # 5 GHz: X = 49.9984, F = 1 + 2500/4999.84 = 1.500016 -> 1.760958 dB
    ankra::near bad $f nf_5g_db 1.760958 0.001
    set bad
} -result {}

test nf-fail-wrong-rs {-rs 100 on a 50 ohm run: F below 1 is refused} -body {
    # F = 1 + (4kT 50 - 4kT 100)/(4kT0 100) = 1 - 0.5 * 358.15/290 = 0.3825
    ankra::refused [nf_run nf_through_85c.sp nf-fail-wrong-rs -temp 85 -rs 100] \
        {^nf\.tcl: .*nf\.dat: F = 0\.382.* < 1 at} {-rs or -temp does not match}
} -result {}

test nf-fail-wrong-temp {-temp 125 on an 85 C run: F below 1 is refused} -body {
    # F = 1 + (4k 358.15 Rs - 4k 398.15 Rs)/(4k 290 Rs) = 1 - 40/290 = 0.862
    ankra::refused [nf_run nf_through_85c.sp nf-fail-wrong-temp -temp 125] \
        {^nf\.tcl: .*nf\.dat: F = 0\.862.* < 1 at} {-rs or -temp does not match}
} -result {}

cleanupTests
