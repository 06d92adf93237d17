drc off
load ankra_cell -silent
units microns
box values 0 0 0 0

# PLACEMENT
# CS row below, CG row above, the cascode strap between them; G and VSS leave
# at the bottom (gate-line side), D at the top (drain-line side).
set pitch 5.01          ;# unit pitch: the units' pwell boxes abut
set units 10
set x0 10.0             ;# centre of the first unit
set ycs 20.0            ;# CS row centre
set ycg 27.1            ;# CG row centre, one unit height above
set xlast [expr {$x0 + ($units - 1) * $pitch}]
set xmid [expr {$x0 + ($units - 1) * $pitch / 2.0}]
set left [expr {$x0 - 2.9}]
set right [expr {$xlast + 2.9}]

# Source/drain Metal2 columns of the generated unit, from its centre
set column_x {-1.275 -0.765 -0.255 0.255 0.765 1.275}
set lower_columns {1 3 5}   ;# CS source (VSS), CG source (XB)
set upper_columns {0 2 4}   ;# CS drain (XA), CG drain (D)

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

# UNITS
# Extraction gives one device a finger, each with the kit's whole rfmode gate
# resistance, so the fingers must be joined back into these units before any
# simulation (scripts/merge_fingers.tcl).
for {set k 0} {$k < $units} {incr k} {
    set x [expr {$x0 + $k * $pitch}]
    foreach {name y} [list MCS[expr {$k + 1}] $ycs MCG[expr {$k + 1}] $ycg] {
        place $name $x $y sg13g2::sg13_lv_nmos w 5 l 0.13 nf 5 guard 1 gate_ring 1 conn_gates 1
    }
}

# Metal3 bands across one row, Via2 down each 0.2 um column: five cuts a
# column, 150 a band, 0.060 ohm. The bands keep 0.6 um apart and the Metal4
# and Metal5 above them 1.4 um; at minimum space they added 11 fF at D and
# 30 fF from XA to VSS.
proc bands {y} {
    global x0 pitch units column_x lower_columns upper_columns left right
    rect metal3 $left [expr {$y - 2.6}] $right [expr {$y - 0.3}]
    rect metal3 $left [expr {$y + 0.3}] $right [expr {$y + 2.6}]
    for {set k 0} {$k < $units} {incr k} {
        set xc [expr {$x0 + $k * $pitch}]
        foreach c $lower_columns {
            set xcol [expr {$xc + [lindex $column_x $c]}]
            rect via2 [expr {$xcol - 0.1}] [expr {$y - 2.315}] [expr {$xcol + 0.1}] [expr {$y - 0.35}]
        }
        foreach c $upper_columns {
            set xcol [expr {$xc + [lindex $column_x $c]}]
            rect via2 [expr {$xcol - 0.1}] [expr {$y + 0.35}] [expr {$xcol + 0.1}] [expr {$y + 2.315}]
        }
    }
}

# Metal1 bridges between neighbouring guard rings and out to the tie columns.
proc ring_bridges {y} {
    global x0 xlast pitch units
    foreach yb [list [expr {$y - 3.09}] [expr {$y + 3.09}]] {
        for {set k 0} {$k < $units - 1} {incr k} {
            set xg [expr {$x0 + $k * $pitch + $pitch / 2.0}]
            rect metal1 [expr {$xg - 0.6}] [expr {$yb - 0.08}] [expr {$xg + 0.6}] [expr {$yb + 0.08}]
        }
        rect metal1 [expr {$x0 - 3.6}] [expr {$yb - 0.08}] [expr {$x0 - 2.0}] [expr {$yb + 0.08}]
        rect metal1 [expr {$xlast + 2.0}] [expr {$yb - 0.08}] [expr {$xlast + 3.6}] [expr {$yb + 0.08}]
    }
}

# Metal4 and Metal5 over an area with full Via3 and Via4 arrays, and TopVia1
# up to TopMetal1 when asked.
proc stack {x1 y1 x2 y2 topvia} {
    rect metal4 $x1 $y1 $x2 $y2
    rect metal5 $x1 $y1 $x2 $y2
    rect via3 [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
    rect via4 [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
    if {$topvia} {
        rect via5 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    }
}

# ROWS
# Strap resistances below are a cell's ten units in parallel, from the kit's
# typical Magic extraction values: Metal2 to Metal5 88 mohm/sq, TopMetal1
# 18 mohm/sq, Via1 to Via4 9 ohm, TopVia1 2.2 ohm and contacts 17 ohm a cut.
bands $ycs
bands $ycg
ring_bridges $ycs
ring_bridges $ycg

# G BUS
# Gate feed 0.15 ohm a cell. Metal2 and Metal3 2 um wide under the CS row, 13
# squares each either side of the pin, 0.10 ohm with the ten taps spread
# along it; a 0.44 square link from each bottom gate bar, 0.004 ohm. The top
# gate bars hang on the generator's Metal1 gate ring (two 33 square legs,
# 1.8 ohm a unit), about 0.045 ohm a cell for the half of the gate current
# that goes that way. Metal2 straps to the top bars cost 26 fF at G.
set gbus_bottom [expr {$ycs - 5.75}]
set gbus_top [expr {$ycs - 3.75}]
rect metal2 [expr {$x0 - 2.855}] $gbus_bottom [expr {$xlast + 2.855}] $gbus_top
rect metal3 [expr {$x0 - 2.855}] $gbus_bottom [expr {$xlast + 2.855}] $gbus_top
rect via2 [expr {$x0 - 2.8}] [expr {$gbus_bottom + 0.06}] [expr {$xlast + 2.8}] [expr {$gbus_top - 0.06}]
for {set k 0} {$k < $units} {incr k} {
    set xc [expr {$x0 + $k * $pitch}]
    rect metal2 [expr {$xc - 1.275}] $gbus_top [expr {$xc + 1.275}] [expr {$ycs - 2.62}]
}

# VCAS_LOC BUS
# The CG gates' bus above the CG row, on Metal3 out to the CCAS stack.
set vbus_bottom [expr {$ycg + 3.75}]
set vbus_top [expr {$ycg + 5.75}]
set cap_x [expr {$xlast + 26.15}]
set cap_y [expr {($ycs + $ycg) / 2.0}]
set vstack_x1 [expr {$xlast + 5.5}]
set vstack_x2 [expr {$xlast + 9.3}]
rect metal2 [expr {$x0 - 2.855}] $vbus_bottom [expr {$xlast + 2.855}] $vbus_top
rect metal3 [expr {$x0 - 2.855}] $vbus_bottom [expr {$vstack_x2 + 0.1}] $vbus_top
rect via2 [expr {$x0 - 2.8}] [expr {$vbus_bottom + 0.06}] [expr {$xlast + 2.8}] [expr {$vbus_top - 0.06}]
for {set k 0} {$k < $units} {incr k} {
    set xc [expr {$x0 + $k * $pitch}]
    rect metal2 [expr {$xc - 1.275}] [expr {$ycg + 2.62}] [expr {$xc + 1.275}] $vbus_bottom
}

# CASCODE STRAP
# XA and XB 0.15 ohm each: Via2 0.060, Metal3 to Metal5 along the strap to
# the middle pin 0.063, Via3 and Via4 about 0.02 ohm.
stack $left [expr {$ycs + 0.8}] $right [expr {$ycs + 2.6}] 0
stack $left [expr {$ycg - 2.6}] $right [expr {$ycg - 0.8}] 0

# VSS RETURN
# Source return 0.13 ohm a cell: Via2 0.060, Via3 and Via4 424 cuts each
# 0.021 + 0.021, TopVia1 120 cuts 0.018, TopMetal1 0.09 square 0.002, the
# Metal2 columns 0.004. Inside the units, and not in the kit's model either
# (its source and drain series resistance is zero), 14 contacts and 11 Via1
# cuts a column add 0.068 ohm on each of source and drain. The Metal5 of the
# band runs on into CCAS's bottom plate.
set vss_bottom [expr {$gbus_bottom - 0.4}]
stack $left [expr {$ycs - 2.6}] $right [expr {$ycs - 0.6}] 1
rect metal3 [expr {$x0 - 4.3}] [expr {$ycs - 2.6}] [expr {$xlast + 4.3}] [expr {$ycs - 0.3}]
rect metal6 [expr {$x0 - 4.3}] $vss_bottom [expr {$xlast + 4.3}] [expr {$ycs - 0.3}]
rect metal5 $right [expr {$ycs - 2.6}] [expr {$cap_x - 16.0}] [expr {$ycs - 0.6}]

# D STRAP
# Drain strap 0.13 ohm a cell, the same counts as the source return, with
# TopMetal1 from the CG drain band over the vcas_loc bus to the top edge.
set d_top [expr {$vbus_top + 0.4}]
stack $left [expr {$ycg + 0.6}] $right [expr {$ycg + 2.6}] 1
rect metal6 [expr {$x0 - 3.2}] [expr {$ycg + 0.3}] [expr {$xlast + 3.2}] $d_top

# SUBSTRATE TIES
# Both rows' guard rings reach VSS through a Metal1 column at each end, with
# a via stack into the CS source band.
foreach xt [list [expr {$x0 - 4.3}] [expr {$xlast + 3.5}]] {
    rect metal1 $xt [expr {$ycs - 3.17}] [expr {$xt + 0.8}] [expr {$ycg + 3.17}]
    rect metal2 [expr {$xt + 0.05}] [expr {$ycs - 2.45}] [expr {$xt + 0.75}] [expr {$ycs - 0.2}]
    rect via1 [expr {$xt + 0.1}] [expr {$ycs - 2.4}] [expr {$xt + 0.7}] [expr {$ycs - 0.25}]
    rect via2 [expr {$xt + 0.1}] [expr {$ycs - 2.4}] [expr {$xt + 0.7}] [expr {$ycs - 0.35}]
}

# CCAS
# Top plate (TopMetal1) to vcas_loc through a stack off the bus end, bottom
# plate (Metal5) to VSS, guard ring to the right tie column.
place CCAS $cap_x $cap_y sg13g2::cap_rfcmim w 31.5 l 31.5
stack $vstack_x1 [expr {$vbus_bottom + 0.15}] $vstack_x2 [expr {$vbus_top - 0.15}] 1
rect metal6 [expr {$vstack_x1 - 0.4}] [expr {$vbus_bottom - 0.3}] [expr {$cap_x - 14.0}] [expr {$vbus_top + 0.3}]
rect metal1 [expr {$xlast + 4.3}] [expr {$ycs - 0.5}] [expr {$xlast + 5.2}] [expr {$ycs + 0.5}]

# RCAS
# R2 into the vcas_loc bus, R1 out to the VCAS pin, guard ring to the left
# tie column.
set rcas_x [expr {$x0 - 6.6}]
set rcas_y [expr {$ycg + 5.0}]
place RCAS $rcas_x $rcas_y sg13g2::rppd w 1 l 1.65 bar 0
rect metal2 [expr {$rcas_x - 0.43}] [expr {$rcas_y - 1.25}] [expr {$x0 - 2.8}] [expr {$rcas_y - 0.88}]
rect metal1 [expr {$x0 - 4.3}] [expr {$ycg + 3.0}] [expr {$x0 - 3.5}] $rcas_y
rect metal1 [expr {$rcas_x + 0.9}] [expr {$rcas_y - 0.2}] [expr {$x0 - 3.5}] [expr {$rcas_y + 0.2}]

# PORTS
set left_edge [expr {$rcas_x - 1.6}]
pin G metal3 [expr {$xmid - 1.0}] $gbus_bottom [expr {$xmid + 1.0}] [expr {$gbus_bottom + 0.5}] 1
pin D metal6 [expr {$xmid - 1.0}] [expr {$d_top - 1.64}] [expr {$xmid + 1.0}] $d_top 2
pin XA metal5 [expr {$xmid - 1.0}] [expr {$ycs + 2.0}] [expr {$xmid + 1.0}] [expr {$ycs + 2.6}] 3
pin XB metal5 [expr {$xmid - 1.0}] [expr {$ycg - 2.6}] [expr {$xmid + 1.0}] [expr {$ycg - 2.0}] 4
rect metal2 $left_edge [expr {$rcas_y + 0.88}] [expr {$rcas_x + 0.43}] [expr {$rcas_y + 1.25}]
pin VCAS metal2 $left_edge [expr {$rcas_y + 0.88}] [expr {$left_edge + 0.5}] [expr {$rcas_y + 1.25}] 5
pin VSS metal6 [expr {$xmid - 1.0}] $vss_bottom [expr {$xmid + 1.0}] [expr {$vss_bottom + 1.64}] 6

# WRITE
select top cell
puts "ankra_cell: bounding box [box values]"
file mkdir build/gds
gds write build/gds/ankra_cell.gds
quit -noprompt
