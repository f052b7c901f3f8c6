# apptj core layout

# Keep generated names and the GDS repeatable
random seed 1
drc off
snap internal

# Read the kit's npn13G2 and the PCells as they are, layers untouched
gds readonly true
gds rescale false
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
gds read build/gds/core_pcells.gds
load core

# Paint helpers, in microns
proc at {x1 y1 x2 y2} {
    box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
}

proc rect {type x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    paint $type
}

proc place {cell x y} {
    at $x $y $x $y
    getcell $cell child 0 0
}

# Stack vias from metal 'from' up to metal 'to' at x y. A pad between two
# vias is 0.4 um square to meet the minimum metal area.
proc via {from to x y} {
    for {set level $from} {$level <= $to} {incr level} {
        set half [expr {($level == $from || $level == $to) ? 0.16 : 0.2}]
        rect metal$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    for {set level $from} {$level < $to} {incr level} {
        rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

proc pin {name layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc tag {name layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    label $name c $layer
}

# Diffusion with a contact at both ends and between gates. Returns the
# contact centres and the gate spans along the stack. A vertical stack runs
# up from y0 and is w wide; a horizontal one runs right from x0 and is w high.
proc stack {dir diff cont x0 y0 w gates {inset 0.07}} {
    set pos [expr {($dir eq "v") ? $y0 : $x0}]
    set centres [list [expr {$pos + 0.15}]]
    set spans {}
    set pos [expr {$pos + 0.34}]
    foreach length $gates {
        lappend spans [list $pos [expr {$pos + $length}]]
        set pos [expr {$pos + $length}]
        lappend centres [expr {$pos + 0.19}]
        set pos [expr {$pos + 0.38}]
    }
    set end [expr {$pos - 0.04}]
    if {$dir eq "v"} {
        rect $diff $x0 $y0 [expr {$x0 + $w}] $end
        foreach c $centres {
            rect $cont [expr {$x0 + $inset}] [expr {$c - 0.08}] [expr {$x0 + $w - $inset}] [expr {$c + 0.08}]
            rect metal1 [expr {$x0 + $inset - 0.05}] [expr {$c - 0.15}] [expr {$x0 + $w - $inset + 0.05}] [expr {$c + 0.15}]
        }
    } else {
        rect $diff $x0 $y0 $end [expr {$y0 + $w}]
        foreach c $centres {
            rect $cont [expr {$c - 0.08}] [expr {$y0 + $inset}] [expr {$c + 0.08}] [expr {$y0 + $w - $inset}]
            rect metal1 [expr {$c - 0.15}] [expr {$y0 + $inset - 0.05}] [expr {$c + 0.15}] [expr {$y0 + $w - $inset + 0.05}]
        }
    }
    return [list $centres $spans]
}

# Contact column on poly, x centred, from y1 to y2
proc polycontact {x y1 y2} {
    rect pc [expr {$x - 0.08}] $y1 [expr {$x + 0.08}] $y2
    rect metal1 [expr {$x - 0.15}] [expr {$y1 - 0.05}] [expr {$x + 0.15}] [expr {$y2 + 0.05}]
}

# Ring of diffusion with contacts and metal 1, outer box given, w wide
proc ring {diff cont x1 y1 x2 y2 w} {
    set xi1 [expr {$x1 + $w}]
    set yi1 [expr {$y1 + $w}]
    set xi2 [expr {$x2 - $w}]
    set yi2 [expr {$y2 - $w}]
    foreach {a b c d} [list $x1 $y1 $x2 $yi1  $x1 $yi2 $x2 $y2  $x1 $y1 $xi1 $y2  $xi2 $y1 $x2 $y2] {
        rect $diff $a $b $c $d
        rect metal1 [expr {$a + 0.05}] [expr {$b + 0.05}] [expr {$c - 0.05}] [expr {$d - 0.05}]
    }
    set h [expr {$w / 2.0}]
    set xm1 [expr {$x1 + $h}]
    set ym1 [expr {$y1 + $h}]
    set xm2 [expr {$x2 - $h}]
    set ym2 [expr {$y2 - $h}]
    foreach {a b c d} [list \
            [expr {$xm1 + 0.6}] [expr {$ym1 - 0.08}] [expr {$xm2 - 0.6}] [expr {$ym1 + 0.08}] \
            [expr {$xm1 + 0.6}] [expr {$ym2 - 0.08}] [expr {$xm2 - 0.6}] [expr {$ym2 + 0.08}] \
            [expr {$xm1 - 0.08}] [expr {$ym1 + 0.6}] [expr {$xm1 + 0.08}] [expr {$ym2 - 0.6}] \
            [expr {$xm2 - 0.08}] [expr {$ym1 + 0.6}] [expr {$xm2 + 0.08}] [expr {$ym2 - 0.6}]] {
        rect $cont $a $b $c $d
    }
}

# NPN array
# Rows from the bottom. A is QA, B is QB, L a leakage replica on MID_IADC,
# D a dummy with every terminal on VSS. The kit cells share their substrate
# rings at this pitch.
set npn_x 8.0
set npn_y 38.0
set npn_dx 5.8
set npn_dy 6.21
set npn_rows {
    {D D D D D D}
    {L A A A A L}
    {L A B A A L}
    {L A A B A L}
    {L A A A A L}
    {L L L L L L}
}
set npn_last [expr {$npn_x + 5 * $npn_dx}]
set left [expr {$npn_x - 2.9}]
set right [expr {$npn_last + 2.9}]
set bottom [expr {$npn_y - 2.88}]
set top [expr {$npn_y + 5 * $npn_dy + 3.33}]

# bus positions
set bus_c1 [expr {$left - 1.1}]
set bus_mid [expr {$left - 1.7}]
set bus_c2 [expr {$left - 2.3}]
set bus_nbl [expr {$left - 2.9}]
set bus_nb [expr {$right + 1.1}]
set bus_e1 [expr {$right + 1.7}]

for {set j 0} {$j < 6} {incr j} {
    set y0 [expr {$npn_y + $j * $npn_dy}]
    set row [lindex $npn_rows $j]
    for {set i 0} {$i < 6} {incr i} {
        set x0 [expr {$npn_x + $i * $npn_dx}]
        set kind [lindex $row $i]
        place npn13G2 $x0 $y0

        # connect the emitter
        switch $kind {
            A {via 2 4 $x0 $y0}
            B {
                via 2 3 $x0 $y0
                rect metal3 [expr {$x0 - 0.15}] [expr {$y0 - 2.06}] [expr {$x0 + 0.15}] $y0
            }
            default {
                rect metal2 [expr {$x0 - 0.15}] [expr {$y0 - 1.25}] [expr {$x0 + 0.15}] [expr {$y0 - 0.7}]
                rect via1 [expr {$x0 - 0.1}] [expr {$y0 - 1.23}] [expr {$x0 + 0.1}] [expr {$y0 - 1.03}]
            }
        }

        # run the collector up to its track in the gap above
        if {$j >= 1 && $j <= 4} {
            set yt [expr {$y0 + [dict get {A 2.0 L 2.7 B 3.4} $kind]}]
            rect metal1 [expr {$x0 - 0.15}] [expr {$y0 + 1.02}] [expr {$x0 + 0.15}] [expr {$yt + 0.16}]
            via 1 2 $x0 $yt
        }
    }

    # join the bases of the row, on VSS in the dummy row and on NB at both ends elsewhere
    set yb [expr {$y0 - 1.13}]
    if {$j == 0} {
        rect metal1 $left [expr {$yb - 0.12}] $right [expr {$yb + 0.12}]
        rect metal1 $left [expr {$y0 + 1.02}] $right [expr {$y0 + 1.26}]
    } else {
        set xw [expr {$npn_x - 1.7}]
        set xe [expr {$npn_last + 1.7}]
        rect metal1 [expr {$xw - 0.16}] [expr {$yb - 0.12}] [expr {$xe + 0.16}] [expr {$yb + 0.12}]
        via 1 2 $xw $yb
        via 1 2 $xe $yb
        rect metal2 [expr {$bus_nbl - 0.16}] [expr {$yb - 0.12}] $xw [expr {$yb + 0.12}]
        rect metal2 $xe [expr {$yb - 0.12}] [expr {$bus_nb + 0.16}] [expr {$yb + 0.12}]
        via 2 3 $bus_nbl $yb
        via 2 3 $bus_nb $yb
    }

    if {$j >= 1 && $j <= 4} {
        # run the collector tracks out to the buses
        foreach {offset bus} [list 2.0 $bus_c1 2.7 $bus_mid 3.4 $bus_c2] {
            set yt [expr {$y0 + $offset}]
            rect metal2 [expr {$bus - 0.16}] [expr {$yt - 0.15}] [expr {$npn_last + 0.3}] [expr {$yt + 0.15}]
            via 2 3 $bus $yt
        }

        # join the QA emitters on E1
        rect metal4 [expr {$npn_x + $npn_dx - 0.3}] [expr {$y0 - 0.15}] [expr {$bus_e1 + 0.16}] [expr {$y0 + 0.15}]
        via 3 4 $bus_e1 $y0
    }

    # tie the QB emitters of the row above to both rings
    if {$j >= 1 && $j <= 3} {
        set yv [expr {$y0 + 4.15}]
        rect metal3 $left [expr {$yv - 0.15}] $right [expr {$yv + 0.15}]
        via 1 3 $left $yv
        via 1 3 $right $yv
    }
}

# join the top row's collectors on MID_IADC
set y5 [expr {$npn_y + 5 * $npn_dy + 1.14}]
set xs [expr {$npn_x - 1.7}]
rect metal1 [expr {$xs - 0.16}] [expr {$y5 - 0.12}] [expr {$npn_last + 0.9}] [expr {$y5 + 0.12}]
via 1 2 $xs $y5
rect metal2 [expr {$bus_mid - 0.16}] [expr {$y5 - 0.12}] $xs [expr {$y5 + 0.12}]
via 2 3 $bus_mid $y5

# contact the outer substrate rings of the kit cells
foreach {x1 y1 x2 y2} [list \
        [expr {$left - 0.25}] [expr {$bottom - 0.25}] [expr {$left + 0.25}] [expr {$top + 0.25}] \
        [expr {$right - 0.25}] [expr {$bottom - 0.25}] [expr {$right + 0.25}] [expr {$top + 0.25}] \
        [expr {$left - 0.25}] [expr {$bottom - 0.25}] [expr {$right + 0.25}] [expr {$bottom + 0.25}] \
        [expr {$left - 0.25}] [expr {$top - 0.25}] [expr {$right + 0.25}] [expr {$top + 0.25}]] {
    rect psd $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}
foreach {x1 y1 x2 y2} [list \
        [expr {$left - 0.08}] [expr {$bottom + 0.5}] [expr {$left + 0.08}] [expr {$top - 0.5}] \
        [expr {$right - 0.08}] [expr {$bottom + 0.5}] [expr {$right + 0.08}] [expr {$top - 0.5}] \
        [expr {$left + 0.5}] [expr {$bottom - 0.08}] [expr {$right - 0.5}] [expr {$bottom + 0.08}] \
        [expr {$left + 0.5}] [expr {$top - 0.08}] [expr {$right - 0.5}] [expr {$top + 0.08}]] {
    rect psc $x1 $y1 $x2 $y2
}

# draw the buses beside the array
set y_nb1 [expr {$npn_y + $npn_dy - 1.13}]
set y_nb5 [expr {$npn_y + 5 * $npn_dy - 1.13}]
set y_track_low [expr {$npn_y + $npn_dy + 2.7}]
set y_track_high [expr {$npn_y + 4 * $npn_dy + 3.4}]
rect metal3 [expr {$bus_nbl - 0.16}] [expr {$y_nb1 - 0.16}] [expr {$bus_nbl + 0.16}] [expr {$y_nb5 + 0.16}]
rect metal3 [expr {$bus_nb - 0.16}] [expr {$y_nb1 - 0.16}] [expr {$bus_nb + 0.16}] [expr {$y_nb5 + 0.16}]
rect metal3 [expr {$bus_e1 - 0.16}] [expr {$npn_y + $npn_dy - 0.16}] [expr {$bus_e1 + 0.16}] [expr {$npn_y + 4 * $npn_dy + 0.16}]
rect metal3 [expr {$bus_mid - 0.16}] [expr {$y_track_low - 0.16}] [expr {$bus_mid + 0.16}] [expr {$y5 + 0.16}]

# PMOS sources and cascodes
# Nine strips, each a half source unit (8u/25u) below its half cascode
# (8u/2u) on one diffusion. The order is common-centroid about the PC strip,
# with dummies on VDD at both ends.
set pm_x0 2.0
set pm_pitch 9.0
set pm_use {D C1 C2 IADC PC IADC C2 C1 D}
set pm_x {}
for {set k 0} {$k < 9} {incr k} {
    set x [expr {$pm_x0 + $k * $pm_pitch}]
    lappend pm_x $x
    stack v hvpdiff hvpdc $x 0 8 {25 2}
}
set x1 [lindex $pm_x 1]
set x7 [lindex $pm_x 7]
set x8 [lindex $pm_x 8]

# draw the gates, PG below and PC above, with the dummies' apart
rect poly [expr {$x1 - 0.3}] 0.34 [expr {$x7 + 8.3}] 25.34
rect poly [expr {$x1 - 0.3}] 25.72 [expr {$x7 + 8.3}] 27.72
foreach {a b} [list [expr {$pm_x0 - 0.5}] [expr {$pm_x0 + 8.3}] [expr {$x8 - 0.3}] [expr {$x8 + 8.5}]] {
    rect poly $a 0.34 $b 25.34
    rect poly $a 25.72 $b 27.72
}

# contact the gates in the gaps beside the PC strip
set g34 [expr {[lindex $pm_x 3] + 8.5}]
set g45 [expr {[lindex $pm_x 4] + 8.5}]
foreach g [list $g34 $g45] {
    polycontact $g 1.0 24.68
    polycontact $g 26.2 27.24
    rect metal1 [expr {$g - 0.15}] 27.2 [expr {$g + 0.15}] 28.06
    via 1 2 $g 8.0
}
rect metal2 [expr {$g34 - 0.16}] 7.85 [expr {$g45 + 0.16}] 8.15
pin PG metal2 [expr {$g34 + 0.5}] 7.85 [expr {$g34 + 1.0}] 8.15

# tie the PC strip's drain to the cascode gates and to its track
set xpc [expr {[lindex $pm_x 4] + 4}]
rect metal1 [expr {$g34 - 0.15}] 27.76 [expr {$g45 + 0.15}] 28.06
rect metal1 [expr {$xpc - 0.15}] 27.76 [expr {$xpc + 0.15}] 30.66
via 1 2 $xpc 30.5
tag MID_PC metal1 [expr {$xpc - 1}] 25.38 [expr {$xpc + 1}] 25.68

# put every dummy terminal on VDD through a line outside the strip
foreach {gate line1 line2 xa xb} [list \
        [expr {$pm_x0 - 0.3}] 1.2 1.85 1.2 [expr {$pm_x0 + 7.98}] \
        [expr {$x8 + 8.3}] [expr {$x8 + 8.15}] [expr {$x8 + 8.8}] [expr {$x8 + 0.02}] [expr {$x8 + 8.8}]] {
    polycontact $gate 1.0 24.68
    polycontact $gate 26.2 27.24
    rect metal1 $line1 -1.05 $line2 28.06
    rect metal1 $xa 25.38 $xb 25.68
    rect metal1 $xa 27.76 $xb 28.06
}

# join the halves on the MID and drain tracks
set mid_track {C1 22.0 C2 21.2 IADC 20.4}
set out_track {C1 29.9 IADC 29.3 C2 28.7}
for {set k 1} {$k < 8} {incr k} {
    set use [lindex $pm_use $k]
    if {$use eq "PC"} continue
    set xc [expr {[lindex $pm_x $k] + 4}]
    set ym [dict get $mid_track $use]
    rect metal1 [expr {$xc - 0.15}] [expr {$ym - 0.16}] [expr {$xc + 0.15}] 25.68
    via 1 2 $xc $ym
    set yo [dict get $out_track $use]
    rect metal1 [expr {$xc - 0.15}] 27.76 [expr {$xc + 0.15}] [expr {$yo + 0.16}]
    via 1 2 $xc $yo
}
set xm1 [expr {$x1 + 4}]
set xm7 [expr {$x7 + 4}]
rect metal2 [expr {$xm1 - 0.16}] 21.85 [expr {$xm7 + 0.16}] 22.15
rect metal2 [expr {$xm1 + $pm_pitch - 0.16}] 21.05 [expr {$xm7 - $pm_pitch + 0.16}] 21.35
rect metal2 [expr {$bus_mid - 0.16}] 20.25 [expr {$xm7 - 2 * $pm_pitch + 0.16}] 20.55
via 2 3 $bus_mid 20.4
tag MID_C1 metal2 [expr {$xm1 + 1}] 21.85 [expr {$xm1 + 2}] 22.15
tag MID_C2 metal2 [expr {$xm1 + $pm_pitch + 1}] 21.05 [expr {$xm1 + $pm_pitch + 2}] 21.35
tag MID_IADC metal2 [expr {$xm1 + 2 * $pm_pitch + 1}] 20.25 [expr {$xm1 + 2 * $pm_pitch + 2}] 20.55

# Beta mirror
# Strips of 2u/10u in the order dummy, DB, IADC, DB, dummy
for {set m 0} {$m < 5} {incr m} {
    stack v hvpdiff hvpdc [expr {86.0 + 3 * $m}] 0 2 {10}
}
rect poly 88.7 0.34 97.3 10.34
rect poly 85.5 0.34 88.3 10.34
rect poly 97.7 0.34 100.5 10.34
foreach g {91.5 94.5} {
    polycontact $g 1.0 9.68
    rect metal1 [expr {$g - 0.15}] 9.7 [expr {$g + 0.15}] 10.68
    via 1 2 $g 5.0
}
rect metal1 89.02 10.38 91.65 10.68
rect metal1 94.35 10.38 96.98 10.68
foreach {gate line1 line2 xa xb} {85.7 85.2 85.85 85.2 87.98 100.3 100.15 100.8 98.02 100.8} {
    polycontact $gate 1.0 9.68
    rect metal1 $line1 -1.05 $line2 10.68
    rect metal1 $xa 10.38 $xb 10.68
}

# bring DB down from the follower and IADC up to its track
rect metal2 83.84 4.85 94.66 5.15
via 2 3 84.0 5.0
via 1 2 93.0 10.53
rect metal2 92.85 10.37 93.15 29.45

# add the collector clamp MC_HIGH (2u/2u)
stack v hvpdiff hvpdc 89 14 2 {2}
rect poly 88.4 14.34 91.3 16.34
polycontact 88.6 14.6 16.08
via 1 3 88.6 15.34
via 1 3 90.0 14.15
rect metal1 90.98 16.38 96.16 16.68
via 1 3 96.0 16.53

# tie VDD and the well
rect metal1 1.2 0 100.8 0.3
ring hvnsd hvnsc -0.6 -2.0 103.0 32.0 1.0
rect nwell -1.22 -2.62 103.62 32.62
pin VDD metal1 10 -1.95 11 -1.05

# run the drain tracks to the clamps and the beta mirror
rect metal2 [expr {$xm1 + 2 * $pm_pitch - 0.16}] 29.15 93.16 29.45
rect metal2 [expr {$bus_c2 - 0.16}] 28.55 88.76 28.85
rect metal2 [expr {$bus_c1 - 0.16}] 29.75 90.16 30.05
rect metal2 [expr {$xpc - 0.16}] 30.35 83.16 30.65
via 2 3 $bus_c2 28.7
via 2 3 $bus_c1 29.9
via 2 3 88.6 28.7
via 2 3 90.0 29.9
via 2 3 83.0 30.5
pin IADC metal2 60 29.15 61 29.45
pin PC metal2 60 30.35 61 30.65

# take C1, C2 and MID_IADC up to the array
rect metal3 [expr {$bus_c1 - 0.16}] 29.74 [expr {$bus_c1 + 0.16}] [expr {$y_track_high + 0.16}]
rect metal3 [expr {$bus_c2 - 0.16}] 28.54 [expr {$bus_c2 + 0.16}] [expr {$y_track_high + 0.16}]
rect metal3 [expr {$bus_mid - 0.16}] 20.24 [expr {$bus_mid + 0.16}] $y_track_low
pin C1 metal3 [expr {$bus_c1 - 0.16}] 31 [expr {$bus_c1 + 0.16}] 31.5
pin C2 metal3 [expr {$bus_c2 - 0.16}] 31 [expr {$bus_c2 + 0.16}] 31.5

# R1
# Four rhigh segments in series between two dummies on VSS, the low end on
# its own port R1N
for {set k 0} {$k < 6} {incr k} {
    place rhigh_2x36 [expr {44.0 + 3 * $k}] 36.0
}
rect metal1 47.02 35.59 51.98 35.85
rect metal1 53.02 35.59 57.98 35.85
rect metal1 50.02 72.15 54.98 72.41
tag R1_1 metal1 49.0 35.59 50.0 35.85
tag R1_3 metal1 55.0 35.59 56.0 35.85
tag R1_2 metal1 52.0 72.15 53.0 72.41
rect metal1 56.02 72.15 57.98 72.41
pin R1N metal1 56.5 72.15 57.5 72.41
rect metal1 [expr {$right + 0.15}] 34.97 62.0 35.27
rect metal1 43.8 72.75 62.0 73.05
rect metal1 61.7 34.97 62.0 73.05
rect metal1 44.7 35.27 45.3 35.59
rect metal1 59.7 35.27 60.3 35.59
rect metal1 44.7 72.41 45.3 72.75
rect metal1 59.7 72.41 60.3 72.75

# join E1 to the top of R1
via 1 2 48.0 72.28
rect metal2 47.85 72.12 48.15 73.75
rect metal2 [expr {$bus_e1 - 0.16}] 73.45 48.15 73.75
via 2 3 $bus_e1 73.6
rect metal3 [expr {$bus_e1 - 0.16}] [expr {$npn_y + $npn_dy - 0.16}] [expr {$bus_e1 + 0.16}] 73.76

# NMOS devices
# follower MF (5 x 20u/2u), MN_PC (2 x 7u/10u) and the clamp MC_LOW (20u/2u)
set mf [stack h hvndiff hvndc 66.0 40.0 20 {2 2 2 2 2} 0.3]
foreach span [lindex $mf 1] {
    rect poly [lindex $span 0] 39.7 [lindex $span 1] 60.85
}

# join the follower's gates on FG, sources on NB and drains on DB
rect poly 66.34 60.25 77.86 60.85
rect pc 66.4 60.47 77.8 60.63
rect metal1 66.35 60.4 77.85 60.7
pin FG metal1 70 60.4 71 60.7
rect metal2 $bus_nb [expr {$y_nb1 - 0.12}] 78.3 [expr {$y_nb1 + 0.12}]
rect metal2 68.37 57.85 84.16 58.15
foreach c [lindex $mf 0] kind {S D S D S D} {
    if {$kind eq "S"} {via 1 2 $c $y_nb1} else {via 1 2 $c 58.0}
}
via 2 3 84.0 58.0
rect metal3 83.84 5.0 84.16 58.0
pin DB metal3 83.84 33 84.16 34

# make MN_PC a diode on PC, its drain between the two fingers
stack v hvndiff hvndc 80.0 40.0 7 {10 10}
rect poly 79.5 40.34 87.3 50.34
rect poly 79.5 50.72 87.3 60.72
polycontact 79.7 41.0 49.68
polycontact 79.7 51.38 60.06
rect metal1 79.55 49.7 79.85 60.1
rect metal1 79.55 50.38 86.98 50.68
rect metal1 82.7 37.9 83.3 40.3
rect metal1 82.7 60.76 83.3 61.8
rect metal3 82.84 30.5 83.16 50.53
via 1 3 83.0 50.53

# gate MC_LOW from C2, source on C1, drain on VDD
stack h hvndiff hvndc 89.85 40.0 20 {2} 0.3
rect poly 90.19 39.7 92.19 60.85
rect poly 88.4 60.25 92.19 60.85
rect pc 88.52 60.47 88.68 60.63
via 1 3 88.6 60.55
via 1 3 90.0 45.0
via 1 3 92.38 50.0
via 1 3 92.38 31.5
rect metal3 88.44 15.34 88.76 60.55
rect metal3 89.84 14.15 90.16 45.0
rect metal3 92.22 31.5 92.54 50.0
rect metal3 95.84 16.53 96.16 37.75

# ring the NMOS devices with a substrate tie on VSS
ring hvpsd hvpsc 64.5 37.5 96.5 62.0 0.5
via 1 3 96.0 37.75
rect metal1 62.0 37.55 64.55 37.95

# C_FB over the free end of the well: top plate to C2 through TopMetal1,
# bottom plate to NB from the follower's source line
place cmim_18p2 84.8 11.6
rect metal6 87.7 29.0 89.5 34.5
rect metal5 88.19 33.39 89.01 34.21
rect via5 88.29 33.49 88.91 34.11
via 3 5 88.6 33.8
rect metal2 78.3 [expr {$y_nb1 - 0.12}] 86.66 [expr {$y_nb1 + 0.12}]
via 2 4 86.5 $y_nb1
rect metal4 86.34 30.0 86.66 $y_nb1
via 4 5 86.5 30.0

# label the remaining ports and E1
pin VSS metal1 [expr {$left - 0.15}] [expr {$bottom + 1}] [expr {$left + 0.15}] [expr {$bottom + 1.3}]
pin NB metal3 [expr {$bus_nbl - 0.16}] [expr {$y_nb1 - 0.16}] [expr {$bus_nbl + 0.16}] [expr {$y_nb1 + 0.16}]
tag E1 metal3 [expr {$bus_e1 - 0.16}] [expr {$npn_y + $npn_dy - 0.16}] [expr {$bus_e1 + 0.16}] [expr {$npn_y + $npn_dy + 0.16}]

# write the layout
select top cell
gds write build/gds/core.gds
quit -noprompt
