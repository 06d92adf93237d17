drc off
load ankra_bias -silent
units microns
box values 0 0 0 0

# HELPERS
proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc pin {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# Place a generated cell with its bounding box centred on (x, y).
proc place {name x y generator args} {
    box values $x $y $x $y
    magic::gencell $generator $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move [expr {$x - ($x1 + $x2) / 2.0}] [expr {$y - ($y1 + $y2) / 2.0}]
    select clear
}

# A transistor with guard ring, gate ring and joined gates. The generator
# puts its source/drain columns (Metal2 stripes) at a pitch of l + 0.38 um,
# drains on the even columns; its gate pads sit w/2 + 0.12 um from the centre.
# Above l = 0.13 um its full-length column stripes come 0.15 um from the
# widened gate pads (M2.b), so those devices take viasrc/viadrn 90.
proc fet {name kind x y w l nf args} {
    global FET
    place $name $x $y sg13g2::sg13_lv_${kind}mos w $w l $l nf $nf guard 1 gate_ring 1 conn_gates 1 {*}$args
    set FET($name) [list $x $y $w $l $nf]
}

proc col {name i} {
    lassign $::FET($name) x y w l nf
    return [expr {$x + ($i - $nf / 2.0) * ($l + 0.38)}]
}

# Via2 down one column, between y1 and y2 from the device centre.
proc colvia {name i y1 y2} {
    lassign $::FET($name) x y
    set xc [col $name $i]
    rect via2 [expr {$xc - 0.1}] [expr {$y + $y1}] [expr {$xc + 0.1}] [expr {$y + $y2}]
}

# Metal2 fingers from every gate pad on one side (side 1 top, -1 bottom) out
# to a Metal2 bus from b1 to b2 (measured outward from the pad edge).
proc gatebus {name side b1 b2 x1 x2} {
    lassign $::FET($name) x y w l nf
    set p [expr {$l + 0.38}]
    set hw [expr {max(0.1, ($l - 0.22) / 2.0)}]
    set edge [expr {$w / 2.0 + 0.12}]
    for {set k 0} {$k < $nf} {incr k} {
        set xg [expr {[col $name $k] + $p / 2.0}]
        set ya [expr {$y + $side * $edge}]
        set yb [expr {$y + $side * ($edge + $b1)}]
        rect metal2 [expr {$xg - $hw}] [expr {min($ya, $yb)}] [expr {$xg + $hw}] [expr {max($ya, $yb)}]
    }
    set ya [expr {$y + $side * ($edge + $b1)}]
    set yb [expr {$y + $side * ($edge + $b2)}]
    rect metal2 $x1 [expr {min($ya, $yb)}] $x2 [expr {max($ya, $yb)}]
}

# Via stack from Metal2 to Metal4 on a 0.5 um square at (x, y).
proc m24 {x y} {
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# Via3 from a Metal4 line onto a Metal3 line at (x, y).
proc v34 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.2}] [expr {$x + 0.25}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.2}] [expr {$x + 0.25}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
}

proc vline4 {x y1 y2} {
    rect metal4 [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.2}]
}

# CHANNEL
# Metal3 lines, 0.4 um wide at a 0.8 um pitch, across the block. Devices
# under the channel reach the lower lines and devices over it the upper
# ones, each with a Metal4 stub and a Via3, so no two stubs ever meet; a
# net that both sides use has a line in each half, joined at the right end.
# EN, MODE, en_b and mode_b each run between grounded lines (-) or the
# rails. Side by side, a pin edge couples about 0.4 of its swing into the
# small inverters' outputs and drives them below VSS. For the same reason
# x_rep runs between grounded lines and vcas_mid away from vcas_int: both
# float while their neighbours fall at power-up and when EN falls.
set lower {vg_int nrep nref nref_s nturn_s vcas_mid pbias VSS x_rep - en_b - EN - mode_b - MODE - IREF vcas_int rx_mid pcas_hg pcas}
set upper {vg_int nrep nref pbias vcas_mid pcas pcas_hg vcas_int rx_mid VSS en_b - EN - mode_b - MODE VDD IREF VG VCAS p_in p_lp p_hg}
set chan_x2 142.3
set shields {}
set k 0
foreach half {LO UP} {
    foreach n [expr {$half eq "LO" ? $lower : $upper}] {
        set y [expr {35.6 + 0.8 * $k}]
        if {$n eq "-"} { lappend shields $y } else { set ${half}($n) $y }
        rect metal3 0.0 [expr {$y - 0.2}] $chan_x2 [expr {$y + 0.2}]
        incr k
    }
}
set chan_top [expr {35.6 + 0.8 * ($k - 1) + 0.2}]
set xj 132.0
foreach n $lower {
    if {[info exists UP($n)]} {
        v34 $xj $LO($n)
        vline4 $xj $LO($n) $UP($n)
        v34 $xj $UP($n)
        set XJ($n) $xj
        set xj [expr {$xj + 0.7}]
    }
}

# shields onto the VSS join
set ys [concat $shields $LO(VSS) $UP(VSS)]
vline4 $XJ(VSS) [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
foreach y $shields { v34 $XJ(VSS) $y }

# Stub from a Metal2 terminal at (x, y) to the line of net n: up to the
# lower half from under the channel, down to the upper half from over it.
proc stub {x y n} {
    global LO UP
    set line [expr {$y < 35.0 ? $LO($n) : $UP($n)}]
    m24 $x $y
    vline4 $x $y $line
    v34 $x $line
}

# The same from a Metal3 strap.
proc stub3 {x y n} {
    global LO UP
    set line [expr {$y < 35.0 ? $LO($n) : $UP($n)}]
    v34 $x $y
    vline4 $x $y $line
    v34 $x $line
}

# One-finger switch: drain out to the left and source out to the right on
# Metal2, gate up from its top pad; the unused bottom pad gets enough Metal2
# for the minimum area (M2.d).
proc small {name kind x y w l d g s} {
    fet $name $kind $x $y $w $l 1
    set p [expr {$l + 0.38}]
    set xd [expr {$x - $p / 2.0}]
    set xs [expr {$x + $p / 2.0}]
    rect metal2 [expr {$x - 1.0}] [expr {$y - 0.1}] [expr {$xd + 0.1}] [expr {$y + 0.1}]
    rect metal2 [expr {$xs - 0.1}] [expr {$y - 0.1}] [expr {$x + 1.0}] [expr {$y + 0.1}]
    set hw [expr {max(0.1, ($l - 0.22) / 2.0)}]
    set pad [expr {$w / 2.0 + 0.12}]
    set ytop [expr {$y + $pad + 1.08}]
    rect metal2 [expr {$x - $hw}] [expr {$y + $pad}] [expr {$x + $hw}] $ytop
    rect metal2 [expr {$x - $hw}] [expr {$y - $pad - 0.6}] [expr {$x + $hw}] [expr {$y - $pad}]
    stub [expr {$x - 1.0}] $y $d
    stub $x $ytop $g
    stub [expr {$x + 1.0}] $y $s
}

# Metal1 tab from a guard ring's left or right side out to a stack at
# (xt, yt), then a stub to VSS.
proc ringtie {name side xt yt} {
    lassign $::FET($name) x y w l nf
    set xr [expr {$x + $side * ($nf * ($l + 0.38) / 2.0 + 0.77)}]
    if {$side < 0} {
        rect metal1 [expr {$xt - 0.25}] [expr {$yt - 0.25}] [expr {$xr + 0.08}] [expr {$yt + 0.25}]
    } else {
        rect metal1 [expr {$xr - 0.08}] [expr {$yt - 0.25}] [expr {$xt + 0.25}] [expr {$yt + 0.25}]
    }
    rect via1 [expr {$xt - 0.15}] [expr {$yt - 0.15}] [expr {$xt + 0.15}] [expr {$yt + 0.15}]
    stub $xt $yt VSS
}

# PMOS MULTIPLIER
# Fifty units of 20u/1u (two 10 um fingers each) in five rows of ten,
# common centroid about the middle of row 2, with a dummy at each row end
# (all its terminals at VDD). lp: Mp_lp (22), hg: Mp_hg (20), in: Mp_in (6),
# cas: Mp_cas (2). Each row carries its nets on Metal3 straps and its gates
# on a Metal2 bus above it; all of them run right to the Metal4 buses.
set ax0 10.0
set ay0 [expr {$chan_top + 30.5}]
set apx 5.22
set apy 12.1
set rows {
    {lp hg lp hg lp hg lp hg lp hg}
    {hg lp in lp hg lp hg in lp hg}
    {lp in cas hg lp lp hg cas in lp}
    {hg lp in hg lp hg lp in lp hg}
    {hg lp hg lp hg lp hg lp hg lp}
}
array set UNITNET {lp p_lp hg p_hg in p_in cas vcas_int}
array set STRAP {VDD {-4.4 -3.6} p_lp {-3.0 -2.5} p_hg {-1.9 -1.4} p_in {-0.8 -0.3} vcas_int {0.3 0.8}}
array set BUS4 {pbias 84.4 p_lp 86.0 p_hg 87.6 p_in 89.2 vcas_int 90.8 VDD 92.5}
foreach kind {lp hg in cas} { set count($kind) 0 }

for {set r 0} {$r < 5} {incr r} {
    set y [expr {$ay0 + $r * $apy}]
    set present {}
    for {set c 0} {$c < 12} {incr c} {
        set x [expr {$ax0 + $c * $apx}]
        if {$c == 0 || $c == 11} {
            set name DP_${r}_$c
            fet $name p $x $y 10 1 2 viasrc 90 viadrn 90
            foreach i {0 1 2} { colvia $name $i -4.35 -3.65 }
            rect metal2 [expr {$x - 0.9}] [expr {$y + 4.3}] [expr {$x + 0.9}] [expr {$y + 5.365}]
            continue
        }
        set kind [lindex $rows $r [expr {$c - 1}]]
        incr count($kind)
        set name MP_${kind}_$count($kind)
        fet $name p $x $y 10 1 2 viasrc 90 viadrn 90
        set net $UNITNET($kind)
        if {[lsearch $present $net] < 0} { lappend present $net }
        lassign $STRAP($net) s1 s2
        colvia $name 0 [expr {$s1 + 0.05}] [expr {$s2 - 0.05}]
        colvia $name 2 [expr {$s1 + 0.05}] [expr {$s2 - 0.05}]
        colvia $name 1 -4.35 -3.65
        gatebus $name 1 0.53 0.83 [expr {$x - 1.1}] [expr {$x + 1.1}]
    }
    rect metal3 5.4 [expr {$y - 4.4}] [expr {$BUS4(VDD) + 0.5}] [expr {$y - 3.6}]
    v34 $BUS4(VDD) [expr {$y - 4.0}]
    foreach net $present {
        lassign $STRAP($net) s1 s2
        rect metal3 12.0 [expr {$y + $s1}] [expr {$BUS4($net) + 0.4}] [expr {$y + $s2}]
        v34 $BUS4($net) [expr {$y + ($s1 + $s2) / 2.0}]
    }
    rect metal2 [expr {$ax0 + $apx - 1.1}] [expr {$y + 5.65}] [expr {$BUS4(pbias) + 0.25}] [expr {$y + 5.95}]
    m24 $BUS4(pbias) [expr {$y + 5.9}]
    # guard rings to VDD at both row ends
    foreach {xr xm} [list [expr {$ax0 - 2.23}] 6.0 [expr {$ax0 + 11 * $apx + 2.07}] 70.9] {
        rect metal1 [expr {min($xr, $xm)}] [expr {$y - 4.35}] [expr {max($xr + 0.16, $xm)}] [expr {$y - 3.65}]
    }
    foreach xv {6.25 70.45} {
        rect metal2 [expr {$xv - 0.35}] [expr {$y - 4.35}] [expr {$xv + 0.35}] [expr {$y - 3.65}]
        rect via1 [expr {$xv - 0.25}] [expr {$y - 4.25}] [expr {$xv + 0.25}] [expr {$y - 3.75}]
        rect via2 [expr {$xv - 0.25}] [expr {$y - 4.25}] [expr {$xv + 0.25}] [expr {$y - 3.75}]
    }
}
set atop [expr {$ay0 + 4 * $apy}]

# CASCODES
# Row C1 under the array: Mpc_lp and Mpc_in; row C2: Mpc_hg. Their wells
# abut the array's, so the array's ties hold them at VDD. Sources on the
# odd columns meet the multiplier's nets on the Metal4 buses; drains go to
# nrep (left bus) or pbias. Gates: pcas on C1, pcas_hg on C2.
array set BUSL {pcas_hg 0.8 pcas 2.4 nrep 4.0}
array set CSTRAP {p_lp {-3.0 -2.5} p_hg {-3.0 -2.5} nrep {-1.9 -1.4} p_in {-0.8 -0.3} pbias {0.3 0.8}}
set yc1 [expr {$ay0 - $apy}]
set yc2 [expr {$ay0 - 2 * $apy}]
fet Mpc_lp p 27.98 $yc1 10 0.5 44 viasrc 90 viadrn 90
fet Mpc_in p 55.08 $yc1 10 0.5 12 viasrc 90 viadrn 90
fet Mpc_hg p 26.22 $yc2 10 0.5 40 viasrc 90 viadrn 90
foreach {name snet dnet} {Mpc_lp p_lp nrep Mpc_in p_in pbias Mpc_hg p_hg nrep} {
    lassign $FET($name) x y w l nf
    for {set i 0} {$i <= $nf} {incr i} {
        lassign $CSTRAP([expr {$i % 2 ? $snet : $dnet}]) s1 s2
        colvia $name $i [expr {$s1 + 0.05}] [expr {$s2 - 0.05}]
    }
}
foreach {net x1 x2} [list p_lp 7.6 [expr {$BUS4(p_lp) + 0.4}] nrep [expr {$BUSL(nrep) - 0.4}] 48.4 \
        p_in 48.8 [expr {$BUS4(p_in) + 0.4}] pbias 48.8 [expr {$BUS4(pbias) + 0.4}]] {
    lassign $CSTRAP($net) s1 s2
    rect metal3 $x1 [expr {$yc1 + $s1}] $x2 [expr {$yc1 + $s2}]
}
v34 $BUS4(p_lp) [expr {$yc1 - 2.75}]
v34 $BUS4(p_in) [expr {$yc1 - 0.55}]
v34 $BUS4(pbias) [expr {$yc1 + 0.55}]
v34 $BUSL(nrep) [expr {$yc1 - 1.65}]
rect metal3 7.6 [expr {$yc2 - 3.0}] [expr {$BUS4(p_hg) + 0.4}] [expr {$yc2 - 2.5}]
rect metal3 [expr {$BUSL(nrep) - 0.4}] [expr {$yc2 - 1.9}] 44.9 [expr {$yc2 - 1.4}]
v34 $BUS4(p_hg) [expr {$yc2 - 2.75}]
v34 $BUSL(nrep) [expr {$yc2 - 1.65}]
gatebus Mpc_lp 1 0.48 0.83 [expr {$BUSL(pcas) - 0.25}] 61.4
gatebus Mpc_in 1 0.48 0.83 48.6 61.4
gatebus Mpc_hg 1 0.48 0.83 [expr {$BUSL(pcas_hg) - 0.25}] 44.9
m24 $BUSL(pcas) [expr {$yc1 + 5.85}]
m24 $BUSL(pcas_hg) [expr {$yc2 + 5.85}]

# METAL4 BUSES
# Right of the array: pbias, the three multiplier nets, vcas_int and VDD;
# left: pcas_hg, pcas, nrep. Each ends on its upper channel line.
foreach {net yhi w} [list pbias [expr {$atop + 5.9}] 0.8 p_lp [expr {$atop - 2.75}] 0.8 \
        p_hg [expr {$atop - 1.65}] 0.8 p_in [expr {$ay0 + 3 * $apy - 0.55}] 0.8 \
        vcas_int [expr {$ay0 + 2 * $apy + 0.55}] 0.8 VDD [expr {$atop - 4.0}] 1.0] {
    set x $BUS4($net)
    rect metal4 [expr {$x - $w / 2}] [expr {$UP($net) - 0.25}] [expr {$x + $w / 2}] [expr {$yhi + 0.25}]
    v34 $x $UP($net)
}
foreach {net yhi} [list pcas_hg [expr {$yc2 + 5.85}] pcas [expr {$yc1 + 5.85}] nrep [expr {$yc1 - 1.65}]] {
    set x $BUSL($net)
    rect metal4 [expr {$x - 0.4}] [expr {$UP($net) - 0.25}] [expr {$x + 0.4}] [expr {$yhi + 0.25}]
    v34 $x $UP($net)
}

# IREF GATE, PMOS HALF
# Six 10 um fingers a half, drains (nref) on the even columns.
fet Msw_ref_p p 47.81 $yc2 10 0.13 6
for {set i 0} {$i <= 6} {incr i} {
    if {$i % 2} { colvia Msw_ref_p $i 2.05 2.45 } else { colvia Msw_ref_p $i 0.95 1.35 }
}
rect metal3 45.98 [expr {$yc2 + 0.9}] 49.64 [expr {$yc2 + 1.4}]
rect metal3 45.98 [expr {$yc2 + 2.0}] 49.64 [expr {$yc2 + 2.5}]
gatebus Msw_ref_p 1 0.48 0.83 46.0 49.6
stub3 46.3 [expr {$yc2 + 1.15}] nref
stub3 49.3 [expr {$yc2 + 2.25}] IREF
stub 47.8 [expr {$yc2 + 5.85}] en_b

# PMOS SWITCHES
# In row C2 after the IREF gate; their wells abut it.
set k 0
foreach {name d g s} {
    Moff_pbias pbias EN VDD
    Moff_pin p_in EN VDD
    Moff_plp p_lp EN VDD
    Moff_phg p_hg EN VDD
    Moff_hg pcas_hg MODE VDD
    Mtg_mode_p pcas_hg mode_b pcas
    Moff_iref IREF EN VDD
    Mbyp_vcas VCAS en_b vcas_int
    Minv_en_p en_b EN VDD
    Minv_mode_p mode_b MODE VDD
} {
    set w [expr {$name eq "Mbyp_vcas" ? 2 : 1}]
    small $name p [expr {52.055 + 2.97 * $k}] $yc2 $w 0.13 $d $g $s
    incr k
}

# RESISTORS
# rppd bars right of the array, bottom heads on one line; the top head
# steps 1 um right to its stub. Their guard rings are bridged and tied to
# VSS.
set yrb [expr {$chan_top + 2.0}]
foreach {name x l top bottom} {
    Ry 96.0 23.5 pbias pcas
    Rls 99.5 25 nrep vg_int
    Rx 103.0 15.3 vcas_mid rx_mid
    Rx2 106.5 4.9 rx_mid VSS
    Rvg 110.0 9.45 vg_int VG
    Rvcas 128.0 78 vcas_int VCAS
} {
    set yc [expr {$yrb + $l / 2.0 + 0.28}]
    place $name $x $yc sg13g2::rppd w 0.5 l $l bar 0
    set yt [expr {$yc + $l / 2.0 + 0.28}]
    stub $x $yrb $bottom
    rect metal2 [expr {$x - 0.18}] [expr {$yt - 0.1}] [expr {$x + 1.0}] [expr {$yt + 0.1}]
    stub [expr {$x + 1.0}] $yt $top
}
set yrr [expr {$yrb + 2.0}]
foreach {x1 x2} {96.73 98.77 100.23 102.27 103.73 105.77 107.23 109.27 110.73 127.27} {
    rect metal1 $x1 [expr {$yrr - 0.1}] $x2 [expr {$yrr + 0.1}]
}
rect metal1 113.75 [expr {$yrr - 0.25}] 114.25 [expr {$yrr + 0.25}]
rect via1 113.85 [expr {$yrr - 0.15}] 114.15 [expr {$yrr + 0.15}]
stub 114.0 $yrr VSS

# CLS
# Top plate (TopMetal1) to nrep, bottom plate (Metal5) to vg_int.
set ycl [expr {$atop - 10.0}]
place Cls 108.1 $ycl sg13g2::cap_cmim w 26 l 26
set ybot [expr {$ycl - 13.6}]
rect metal5 115.6 [expr {$ybot - 1.4}] 116.4 [expr {$ybot + 0.3}]
rect via4 115.8 [expr {$ybot - 1.0}] 116.2 [expr {$ybot - 0.6}]
rect metal4 115.7 [expr {$ybot - 1.1}] 116.3 [expr {$ybot - 0.5}]
vline4 116.0 [expr {$ybot - 0.8}] $UP(vg_int)
v34 116.0 $UP(vg_int)
set ytp [expr {$ycl + 13.6}]
rect metal6 107.0 $ycl 109.2 [expr {$ytp + 3.0}]
rect metal5 107.2 [expr {$ytp + 1.2}] 109.0 [expr {$ytp + 2.8}]
rect via5 107.5 [expr {$ytp + 1.4}] 108.7 [expr {$ytp + 2.6}]
rect via4 107.7 [expr {$ytp + 1.6}] 108.5 [expr {$ytp + 2.4}]
rect metal4 107.5 [expr {$ytp + 1.4}] 108.7 [expr {$ytp + 2.6}]
rect metal4 107.5 [expr {$ytp + 1.8}] 117.15 [expr {$ytp + 2.2}]
vline4 117.0 [expr {$ytp + 2.0}] $UP(nrep)
v34 117.0 $UP(nrep)

# REPLICA
# Two CS and two CG units, drawn as the cell's units are, CS row below and
# CG row above, with a dummy (all terminals VSS) at each row end.
set ycs 18.0
set ycg 25.1
set rx {10.5 15.51 20.52 25.53}
foreach {row yr} [list cs $ycs cg $ycg] {
    foreach x $rx k {l 1 2 r} {
        set name [expr {$k eq "l" || $k eq "r" ? "RD_${row}_$k" : "Mrep_${row}$k"}]
        fet $name n $x $yr 5 0.13 5
    }
}
foreach k {1 2} {
    foreach row {cs cg} {
        foreach i {1 3 5} { colvia Mrep_$row$k $i -2.315 -0.35 }
        foreach i {0 2 4} { colvia Mrep_$row$k $i 0.35 2.315 }
    }
}
foreach row {cs cg} {
    foreach k {l r} {
        set name RD_${row}_$k
        lassign $FET($name) x y
        for {set i 0} {$i <= 5} {incr i} {
            colvia $name $i -2.315 -0.35
            colvia $name $i 0.35 2.315
        }
        rect metal2 [expr {$x - 1.375}] [expr {$y - 2.865}] [expr {$x + 1.375}] [expr {$y - 2.3}]
    }
}
rect metal3 6.2 [expr {$ycs - 2.6}] 28.0 [expr {$ycs - 0.3}]
rect metal3 8.1 [expr {$ycs - 2.6}] 12.7 [expr {$ycg + 2.6}]
rect metal3 23.3 [expr {$ycs - 2.6}] 27.9 [expr {$ycg + 2.6}]
rect metal3 13.05 [expr {$ycs + 0.3}] 22.95 [expr {$ycg - 0.3}]
rect metal3 13.05 [expr {$ycg + 0.3}] 22.95 [expr {$ycg + 2.6}]
foreach k {1 2} {
    gatebus Mrep_cs$k -1 1.13 3.13 13.05 22.95
    gatebus Mrep_cg$k 1 1.13 3.13 13.05 22.95
}
stub 18.0 [expr {$ycs - 4.75}] vg_int
stub 14.0 [expr {$ycg + 4.75}] vcas_int
stub3 22.0 [expr {$ycg + 1.45}] nrep
stub3 16.0 [expr {($ycs + $ycg) / 2.0}] x_rep
stub3 10.4 [expr {$ycs - 1.45}] VSS
foreach yb [list [expr {$ycs - 3.09}] [expr {$ycs + 3.09}] [expr {$ycg - 3.09}] [expr {$ycg + 3.09}]] {
    for {set k 0} {$k < 3} {incr k} {
        set xg [expr {[lindex $rx $k] + 2.505}]
        rect metal1 [expr {$xg - 0.6}] [expr {$yb - 0.08}] [expr {$xg + 0.6}] [expr {$yb + 0.08}]
    }
    rect metal1 6.9 [expr {$yb - 0.08}] 8.5 [expr {$yb + 0.08}]
}
rect metal1 6.2 [expr {$ycs - 3.17}] 7.0 [expr {$ycg + 3.17}]
rect metal2 6.25 [expr {$ycs - 2.45}] 6.95 [expr {$ycs - 0.45}]
rect via1 6.3 [expr {$ycs - 2.4}] 6.9 [expr {$ycs - 0.5}]
rect via2 6.3 [expr {$ycs - 2.4}] 6.9 [expr {$ycs - 0.5}]

# REFERENCE DIODE AND TURNAROUND
# Tops: Mref_t over Mturn_t, drains on the even columns, gates on top
# buses. Bottoms: two 5-finger halves each, 3 um fingers, in two rows under
# the tops, common centroid; their drains rise to the tops' source straps.
fet Mref_t n 46.5 28.6 10 1 20 viasrc 90 viadrn 90
fet Mturn_t n 46.5 16.5 10 1 20 viasrc 90 viadrn 90
for {set i 0} {$i <= 20} {incr i} {
    foreach name {Mref_t Mturn_t} {
        if {$i % 2} { colvia $name $i -2.55 -2.05 } else { colvia $name $i 2.05 2.55 }
    }
}
foreach name {Mref_t Mturn_t} {
    set y [lindex $FET($name) 1]
    rect metal3 32.4 [expr {$y + 2.0}] 60.6 [expr {$y + 2.6}]
    rect metal3 32.4 [expr {$y - 2.6}] 60.6 [expr {$y - 2.0}]
    gatebus $name 1 0.48 0.83 32.0 61.0
}
stub3 59.5 30.9 nref
stub3 35.5 26.3 nref_s
stub3 57.5 18.8 pbias
stub3 37.5 14.2 nturn_s
stub 33.5 [expr {28.6 + 5.85}] nref
stub 55.5 [expr {16.5 + 5.85}] nref

set yb1 2.65
set yb2 7.75
fet MB_ref_a n 43.6 $yb1 3 4 5 viasrc 90 viadrn 90
fet MB_turn_a n 67.96 $yb1 3 4 5 viasrc 90 viadrn 90
fet MB_turn_b n 43.6 $yb2 3 4 5 viasrc 90 viadrn 90
fet MB_ref_b n 67.96 $yb2 3 4 5 viasrc 90 viadrn 90
foreach name {MB_ref_a MB_turn_a MB_turn_b MB_ref_b} {
    foreach i {0 2 4} { colvia $name $i 0.4 1.05 }
    foreach i {1 3 5} { colvia $name $i -1.05 -0.4 }
}
foreach {name x1 x2} {MB_ref_a 31.8 55.4 MB_turn_a 56.2 79.8 MB_turn_b 31.8 55.4 MB_ref_b 56.2 79.8} {
    set y [lindex $FET($name) 1]
    rect metal3 $x1 [expr {$y + 0.35}] $x2 [expr {$y + 1.1}]
}
foreach y [list $yb1 $yb2] {
    rect metal3 30.25 [expr {$y - 1.1}] 79.8 [expr {$y - 0.35}]
}
gatebus MB_ref_a -1 0.48 0.83 31.8 79.8
gatebus MB_turn_a -1 0.48 0.83 31.8 79.8
gatebus MB_turn_b 1 0.48 0.83 31.8 79.8
gatebus MB_ref_b 1 0.48 0.83 31.8 79.8
foreach {x y1 y2} [list 40.0 [expr {$yb1 + 0.725}] 26.3 42.0 [expr {$yb2 + 0.725}] 14.2 \
        58.5 [expr {$yb2 + 0.725}] 26.3 60.0 [expr {$yb1 + 0.725}] 14.2] {
    v34 $x $y1
    vline4 $x $y1 $y2
    v34 $x $y2
}
m24 39.0 0.3
m24 39.0 10.1
vline4 39.0 0.3 $LO(nref)
v34 39.0 $LO(nref)

# guard rings of the bottoms and tops to VSS on the left
foreach {name yt} [list MB_ref_a [expr {$yb1 - 0.725}] MB_turn_b [expr {$yb2 - 0.725}] Mturn_t 16.5 Mref_t 28.6] {
    lassign $FET($name) x y w l nf
    set xr [expr {$x - ($nf * ($l + 0.38) / 2.0 + 0.77)}]
    rect metal1 30.25 [expr {$yt - 0.25}] [expr {$xr + 0.08}] [expr {$yt + 0.25}]
    rect metal2 30.25 [expr {$yt - 0.25}] 30.75 [expr {$yt + 0.25}]
    rect via1 30.35 [expr {$yt - 0.15}] 30.65 [expr {$yt + 0.15}]
    rect metal3 30.25 [expr {$yt - 0.25}] 30.75 [expr {$yt + 0.25}]
    rect via2 30.35 [expr {$yt - 0.15}] 30.65 [expr {$yt + 0.15}]
    rect metal4 30.25 [expr {$yt - 0.25}] 30.75 [expr {$yt + 0.25}]
    rect via3 30.35 [expr {$yt - 0.15}] 30.65 [expr {$yt + 0.15}]
}
vline4 30.5 [expr {$yb1 - 0.725}] $LO(VSS)
v34 30.5 $LO(VSS)

# IREF GATE, NMOS HALF
fet Msw_ref_n n 67.0 28.5 10 0.13 6
for {set i 0} {$i <= 6} {incr i} {
    if {$i % 2} { colvia Msw_ref_n $i -2.55 -2.05 } else { colvia Msw_ref_n $i 2.05 2.55 }
}
rect metal3 65.17 30.5 68.83 31.1
rect metal3 65.17 25.9 68.83 26.5
gatebus Msw_ref_n 1 0.48 0.83 65.2 68.8
stub 65.5 [expr {28.5 + 5.85}] EN
stub3 68.5 30.8 IREF
stub3 67.0 26.2 nref
ringtie Msw_ref_n -1 62.4 28.5

# START-UP CLAMP
# Gate and drain both nrep: the drain stripe, the gate pad and the gate bus
# are one Metal2 shape.
fet Mclamp n 72.45 28.5 10 0.5 1 viasrc 90 viadrn 90
set xcd [col Mclamp 0]
set xcs [col Mclamp 1]
gatebus Mclamp 1 0.48 0.83 [expr {$xcd - 0.1}] 73.1
rect metal2 [expr {$xcd - 0.1}] 32.8 [expr {$xcd + 0.1}] 33.7
rect metal2 [expr {$xcd - 0.1}] 33.3 72.59 34.1
stub $xcd 31.0 nrep
stub $xcs 26.0 vg_int
ringtie Mclamp 1 74.45 28.5

# Moff_turn: a 10 um gate; at full via cover its column stripes come too
# close to the gate pad, so it takes viasrc/viadrn 50.
set xt 70.3
fet Moff_turn n $xt 16.5 0.5 10 1 viasrc 50 viadrn 50
rect metal2 [expr {$xt - 5.9}] 16.4 [expr {$xt - 5.09}] 16.6
rect metal2 [expr {$xt + 5.09}] 16.4 [expr {$xt + 5.9}] 16.6
rect metal2 [expr {$xt - 0.15}] [expr {16.5 + 0.37}] [expr {$xt + 0.15}] 18.1
stub [expr {$xt - 5.9}] 16.5 nturn_s
stub $xt 18.1 en_b
stub [expr {$xt + 5.9}] 16.5 VSS
ringtie Moff_turn 1 77.3 16.5

# NMOS SWITCHES
# One row; their wells abut, and the first guard ring is tied to VSS.
set k 0
foreach {name w d g s} {
    Minv_en_n 1 en_b EN VSS
    Minv_mode_n 1 mode_b MODE VSS
    Moff_nref 1 nref en_b VSS
    Moff_x 1 x_rep en_b VSS
    Moff_vg 2 vg_int en_b VSS
    Mcas 2.5 vcas_int vcas_int vcas_mid
    Msw_rx 2 rx_mid mode_b VSS
    Moff_vcas 1 vcas_int en_b VSS
    Mtg_mode_n 1 pcas_hg MODE pcas
} {
    small $name n [expr {80.485 + 2.97 * $k}] 30.5 $w 0.13 $d $g $s
    incr k
}
ringtie Minv_en_n -1 78.3 27.8

# MPY, MLS
# Long single fingers side by side.
foreach {name x d s} {Mpy 110.0 pcas VSS Mls 116.84 vg_int VSS} {
    set w [expr {$name eq "Mpy" ? 3.75 : 3}]
    fet $name n $x 28.0 $w 4 1 viasrc 90 viadrn 90
    set ytop [expr {28.0 + $w / 2.0 + 1.2}]
    rect metal2 [expr {$x - 0.25}] [expr {28.0 + $w / 2.0 + 0.12}] [expr {$x + 0.25}] $ytop
    stub [col $name 0] 28.0 $d
    stub $x $ytop nref
    stub [col $name 1] 28.0 $s
}
ringtie Mls 1 121.4 28.0

# PORTS
foreach {name index} {IREF 1 EN 2 MODE 3 VG 4 VCAS 5 VDD 6 VSS 7} {
    pin $name metal3 0.0 [expr {$UP($name) - 0.2}] 0.6 [expr {$UP($name) + 0.2}] $index
}

# WRITE
select top cell
puts "ankra_bias: bounding box [box values]"
file mkdir build/gds
gds write build/gds/ankra_bias.gds
quit -noprompt
