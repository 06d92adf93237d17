# The decks sweep to 21 GHz to cover the default K band. Band edges are
# interpolated between grid points 1.16 % apart, which moves these figures
# by at most 3e-4 dB and K by 5e-5.
proc sp_figures {deck name args} {
    set dir [ankra::spice $deck $name sp.dat]
    ankra::figures [ankra::script sparam.tcl {*}$args [file join $dir sp.dat]]
}

test sparam-pad6 {matched 6 dB T pad: S21 = 1/2, S11 = S22 = 5e-7, K = 2.125} -body {
    set f [sp_figures sp_pad6.sp sparam-pad6]
    set bad {}
    # Resistors 16.6667, 66.6667 ohm. Seen from port 1:
    # Zin = 16.6667 + 66.6667 || (16.6667 + 50) = 16.6667 + 33.33335 = 50.00005,
    # S11 = (Zin - Z0)/(Zin + Z0) = 0.00005/100.00005 = 5.0e-7 -> -126.0206 dB.
    ankra::near bad $f s11_max_db -126.0206 0.01
    ankra::near bad $f s22_max_db -126.0206 0.01     ;# same by symmetry
    # S21 = 2 * [Zp/(Z0 + 16.6667 + Zp)] * [Z0/(16.6667 + Z0)], Zp = 33.33335:
    # = 2 * 0.4999998 * 0.7499996 = 0.49999975 -> 20 log10 = -6.020604 dB.
    ankra::near bad $f s21_min_db -6.020604 0.002
    ankra::near bad $f s21_max_db -6.020604 0.002
    ankra::near bad $f s21_5g_db  -6.020604 0.002
    ankra::near bad $f s21_ripple_db 0.0 1e-5        ;# resistive: flat
    # D = S11 S22 - S21^2 = 2.5e-13 - 0.24999975 = -0.24999975;
    # K = (1 - 2 * 2.5e-13 + 0.0624999) / (2 * 0.24999975) = 2.1250019
    # (exactly 17/8 for the exact pad: (1 + 1/16)/(1/2)).
    ankra::near bad $f k_min 2.125002 5e-4
    ankra::near bad $f delta_max 0.25 1e-4
    set bad
} -result {}

test sparam-tee-unequal {resistive T 25/100/75 ohm: S11 = 11/47, S22 = 19/47, S21 = 16/47, K = 3.375} -body {
    set f [sp_figures sp_tee_unequal.sp sparam-tee-unequal]
    set bad {}
    # Port 1 - 25 - mid - 75 - port 2, 100 ohm mid to ground.
    # Zin1 = 25 + 100 || 125 = 25 + 500/9 = 725/9; S11 = (725 - 450)/(725 + 450)
    # = 275/1175 = 11/47 = 0.234043 -> -12.614103 dB.
    ankra::near bad $f s11_max_db -12.614103 0.002
    # Zin2 = 75 + 100 || 75 = 75 + 300/7 = 825/7; S22 = (825 - 350)/(825 + 350)
    # = 475/1175 = 19/47 = 0.404255 -> -7.866885 dB (a swapped port reads
    # -12.61 here and -7.87 above).
    ankra::near bad $f s22_max_db -7.866885 0.002
    # S21 = 2 * (500/9)/(50 + 25 + 500/9) * 50/125 = 2 * (20/47) * 0.4
    # = 16/47 = 0.340426 -> -9.359558 dB.
    ankra::near bad $f s21_min_db -9.359558 0.002
    ankra::near bad $f s21_max_db -9.359558 0.002
    ankra::near bad $f s21_5g_db  -9.359558 0.002
    # D = (11*19 - 16*16)/47^2 = -47/2209 = -1/47 = -0.0212766.
    ankra::near bad $f delta_max 0.0212766 1e-5
    # K = (2209 - 121 - 361 + 1)/(2 * 256) = 1728/512 = 3.375; also from the
    # Z form (2 (25+100)(75+100) - 100^2)/100^2 = 3.375.
    ankra::near bad $f k_min 3.375 5e-4
    set bad
} -result {}

test sparam-series-l {series 2 nH: S21 falls across the band, S11 rises; worst at 7 GHz} -body {
    set f [sp_figures sp_series_l.sp sparam-series-l]
    set bad {}
    # Series Z = jwL: S21 = 2 Z0/(2 Z0 + jwL), |S21|^2 = 1e4/(1e4 + (wL)^2),
    # S11 = S22 = jwL/(2 Z0 + jwL), |S11|^2 = (wL)^2/(1e4 + (wL)^2).
    # 7 GHz: wL = 87.9646 ohm, |S21|^2 = 1e4/17737.8 -> -2.488990 dB (the minimum)
    ankra::near bad $f s21_min_db -2.488990 0.002
    # 3.1 GHz: wL = 38.9557 ohm, |S21|^2 = 1e4/11517.6 -> -0.613601 dB (the maximum)
    ankra::near bad $f s21_max_db -0.613601 0.002
    ankra::near bad $f s21_ripple_db [expr {-0.613601 + 2.488990}] 0.002 ;# 1.875389 dB
    # 7 GHz: |S11|^2 = 7737.8/17737.8 -> -3.602832 dB (the maximum; 3.1 GHz
    # reads -8.80 dB)
    ankra::near bad $f s11_max_db -3.602832 0.002
    ankra::near bad $f s22_max_db -3.602832 0.002
    # 5 GHz: wL = 62.8319 ohm, |S21|^2 = 1e4/13947.8 -> -1.445070 dB
    ankra::near bad $f s21_5g_db -1.445070 0.002
    set bad
} -result {}

test sparam-series-c {series 1 pF: S21 rises across the band, S11 falls; worst at 3.1 GHz} -body {
    set f [sp_figures sp_series_c.sp sparam-series-c]
    set bad {}
    # Series Z = 1/(jwC), X = 1/(wC): |S21|^2 = 1e4/(1e4 + X^2),
    # |S11|^2 = |S22|^2 = X^2/(1e4 + X^2).
    # 3.1 GHz: X = 51.3403 ohm, |S21|^2 = 1e4/12635.8 -> -1.016037 dB (the minimum)
    ankra::near bad $f s21_min_db -1.016037 0.002
    # 7 GHz: X = 22.7364 ohm, |S21|^2 = 1e4/10516.9 -> -0.218896 dB (the maximum)
    ankra::near bad $f s21_max_db -0.218896 0.002
    ankra::near bad $f s21_ripple_db [expr {-0.218896 + 1.016037}] 0.002 ;# 0.797141 dB
    # 3.1 GHz: |S11|^2 = 2635.8/12635.8 -> -6.806868 dB (the maximum; 7 GHz
    # reads -13.08 dB)
    ankra::near bad $f s11_max_db -6.806868 0.002
    ankra::near bad $f s22_max_db -6.806868 0.002
    # 5 GHz: X = 31.8310 ohm, |S21|^2 = 1e4/11013.2 -> -0.419140 dB
    ankra::near bad $f s21_5g_db -0.419140 0.002
    set bad
} -result {}

# T of series R1 (port 1), shunt Z3 = jX, series R2 (port 2), Z0 = 50 ohm:
#   z11 = R1 + Z3, z22 = R2 + Z3, z12 = z21 = Z3, and Rollett K in Z form
#   K = (2 Re z11 Re z22 - Re(z12 z21)) / |z12 z21|
#     = (2 R1 R2 + X^2)/X^2 = 1 + 2 R1 R2 / X^2,
#   D = det(z - 1)/det(z + 1) with z = Z/Z0,
#   S11 = (Zin1 - Z0)/(Zin1 + Z0), Zin1 = R1 + Z3 || (R2 + Z0), S22 alike,
#   S21 = 2 * [Zp/(Z0 + R1 + Zp)] * [Z0/(R2 + Z0)], Zp = Z3 || (R2 + Z0).

test sparam-tee-rcr {T 25 ohm / shunt 10 pF / 150 ohm: K least and |D| largest at 0.1 GHz} -body {
    set f [sp_figures sp_tee_rcr.sp sparam-tee-rcr]
    set bad {}
    # 0.1 GHz: X = 1/(w 10 pF) = 159.155 ohm; K = 1 + 7500/25330.3 = 1.296088
    # (20 GHz: X = 0.796 ohm, K = 11845)
    ankra::near bad $f k_min 1.296088 5e-4
    # 0.1 GHz: z11 = 0.5 - 3.1831j, z22 = 3 - 3.1831j, z12 = -3.1831j;
    # det(z - 1) = (-0.5 - 3.1831j)(2 - 3.1831j) + 10.1321 = -1 - 4.7746j,
    # det(z + 1) = (1.5 - 3.1831j)(4 - 3.1831j) + 10.1321 = 6 - 17.5070j;
    # |D| = 4.8782/18.5067 = 0.263594 (20 GHz: 1/3 * 1/2 = 0.1667)
    ankra::near bad $f delta_max 0.263594 1e-4
    # 3.1 GHz: X = 5.13403 ohm, Zin1 = 25 + (-5.13403j) || 200 = 25.1317 - 5.1306j,
    # S11 = -0.324818 - 0.090470j -> -9.442719 dB (7 GHz: -9.5225 dB)
    ankra::near bad $f s11_max_db -9.442719 0.002
    # 3.1 GHz: Zin2 = 150 + (-5.13403j) || 75 = 150.3496 - 5.1100j,
    # S22 = 0.501197 - 0.012722j -> -5.997025 dB (7 GHz: -6.0159 dB)
    ankra::near bad $f s22_max_db -5.997025 0.002
    # S21 = 0.003193 - 0.033926j at 3.1 GHz -> -29.350962 dB (the maximum),
    # 0.000631 - 0.015131j at 7 GHz -> -36.394923 dB (the minimum)
    ankra::near bad $f s21_max_db -29.350962 0.002
    ankra::near bad $f s21_min_db -36.394923 0.002
    set bad
} -result {}

test sparam-tee-rlr {T 25 ohm / shunt 1 nH / 150 ohm: K least and |D| largest at 20 GHz} -body {
    set f [sp_figures sp_tee_rlr.sp sparam-tee-rlr]
    set bad {}
    # 20 GHz: X = w 1 nH = 125.664 ohm; K = 1 + 7500/15791.4 = 1.474943
    # (0.1 GHz: X = 0.628 ohm, K = 19000)
    ankra::near bad $f k_min 1.474943 5e-4
    # 20 GHz: z11 = 0.5 + 2.51327j, z22 = 3 + 2.51327j, z12 = 2.51327j;
    # det(z - 1) = (-0.5 + 2.51327j)(2 + 2.51327j) + 6.31655 = -1 + 3.7699j,
    # det(z + 1) = (1.5 + 2.51327j)(4 + 2.51327j) + 6.31655 = 6 + 13.8230j;
    # |D| = 3.9003/15.0690 = 0.258828 (0.1 GHz: 0.1667)
    ankra::near bad $f delta_max 0.258828 1e-4
    # 7 GHz: X = 43.9823 ohm, S11 = 0.048735 + 0.473829j -> -6.441856 dB
    # (the maximum; 3.1 GHz reads -8.4060 dB)
    ankra::near bad $f s11_max_db -6.441856 0.002
    # 7 GHz: S22 = 0.553728 + 0.066632j -> -5.071628 dB (3.1 GHz: -5.7264 dB)
    ankra::near bad $f s22_max_db -5.071628 0.002
    # S21 = 0.143276 + 0.177686j at 7 GHz -> -12.831600 dB (the maximum),
    # 0.041125 + 0.115167j at 3.1 GHz -> -18.252223 dB (the minimum)
    ankra::near bad $f s21_max_db -12.831600 0.002
    ankra::near bad $f s21_min_db -18.252223 0.002
    set bad
} -result {}

test sparam-sweep-short {a sweep `sp dec 200 100Meg 20G` ends at 19.95 GHz: the default K band is refused} -body {
    # 200 points a decade from 0.1 GHz: the last point is
    # 1e8 * 10^(460/200) = 19.9526 GHz, short of the K band's 20 GHz.
    set dir [ankra::spice sp_pad6_sweep_20g.sp sparam-sweep-short sp.dat]
    ankra::refused [ankra::script sparam.tcl [file join $dir sp.dat]] \
        {^sparam\.tcl: .*sp\.dat: K band} {not covered} {19952623149}
} -result {}

test sparam-bench-sweep {the sp bench's sweep `sp dec 200 100Meg 20.2G` covers the K band: the 6 dB pad reads K = 2.125} -body {
    # The first grid point past 20 GHz is 1e8 * 10^(461/200) = 20.18 GHz.
    # Hand answer as for sparam-pad6: K = 2.125, S21 = -6.0206 dB.
    set dir [ankra::spice sp_pad6_bench_sweep.sp sparam-bench-sweep sp.dat]
    set out [exec tclsh [file join $::ankra::root scripts sparam.tcl] [file join $dir sp.dat]]
    list [regexp {k_min = (\S+)} $out -> k] [expr {abs($k - 2.125) < 1e-3}] \
        [regexp {s21_min_db = (\S+)} $out -> s21] [expr {abs($s21 + 6.0206) < 1e-3}]
} -result {1 1 1 1}

cleanupTests
