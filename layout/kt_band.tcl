# kt_band layout

source [file join [file dirname [info script]] common.tcl]
start_block kt_band {TP TN BAND CT VSS}

# Draw the devices
set cb [make_device cap_mim_m3_1 {w 15.6 l 15.6}]
set cg [make_device cap_mim_m3_1 {w 20 l 20}]
set switch [make_device nfet_01v8 {w 5 l 0.15 nf 12 guard 0}]
set pulldown [make_device nfet_01v8 {w 2 l 0.15 nf 1 guard 0 botc 0}]

# Size the snakes by their extracted length
# Magic extracts a snake of few segments a few microns shorter than nx
# times l, so ROA and ROB take l = 22.57 to extract at 200 um. RD2's 35
# segments extract at 700.26 um.
set ro [make_device res_high_po_0p35 {l 22.57 nx 9 snake 1 guard 0}]
set rd1 [make_device res_high_po_0p35 {l 20 guard 0}]
set rd2 [make_device res_high_po_0p35 {l 20 nx 35 snake 1 guard 0}]

# Place the devices
# Side A is the mirror image of side B about x = 0. The switch lies on its
# side, so its source and drain stripes run across the axis and SA and SB
# are collected from opposite halves.
set xcb 14.2
set xro 16.0
set yro -20.285
set ycg -20.2
set yrd2 -43.5
set yrd1 -45.58
place $cb CBA [expr {-$xcb}] 0
place $cb CBB $xcb 0 h
place $switch MS 0 0 90
place $pulldown MPA -1.5 -6.0
place $pulldown MPB 1.5 -6.0 h
place $ro ROA [expr {-$xro}] $yro
place $ro ROB $xro $yro h
place $cg CG 0 $ycg
place $rd2 RD2 0 $yrd2
place $rd1 RD1 16.0 $yrd1

# Collect the switch stripes into SA and SB bands
# Odd stripes are SA and take vias over the left half, even stripes are SB
# and take vias over the right half.
for {set s 0} {$s <= 12} {incr s} {
    set y [expr {2.88 - 0.48 * $s}]
    if {$s % 2} {
        set x1 -2.45
        set x2 -0.25
    } else {
        set x1 0.25
        set x2 2.45
    }
    rect metal1 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
    rect via1 [expr {$x1 + 0.05}] [expr {$y - 0.13}] [expr {$x2 - 0.05}] [expr {$y + 0.13}]
}
foreach {x1 x2} {-2.45 -0.25  0.25 2.45} {
    rect metal2 $x1 -3.01 $x2 3.01
    rect metal3 $x1 -3.01 $x2 3.01
    rect via2 [expr {$x1 + 0.05}] -2.96 [expr {$x2 - 0.05}] 2.96
}

# Run the bands into the bottom plates of CBA and CBB
rect metal3 -5.8 -3.01 -0.25 3.01
rect metal3 0.25 -3.01 5.8 3.01

# Join the gate contacts in rails on both sides and below
foreach y {2.64 1.68 0.72 -0.24 -1.2 -2.16} {
    rect metal1 -3.45 [expr {$y - 0.145}] -2.66 [expr {$y + 0.145}]
}
foreach y {2.16 1.2 0.24 -0.72 -1.68 -2.64} {
    rect metal1 2.66 [expr {$y - 0.145}] 3.45 [expr {$y + 0.145}]
}
rect metal1 -3.45 -4.1 -3.05 2.9
rect metal1 3.05 -4.1 3.45 2.9
rect metal1 -3.45 -4.1 3.45 -3.6

# Wire the pull-downs to the bands, the rail and the guard ring
foreach sign {-1 1} {
    set drain [expr {$sign * 1.28}]
    set source [expr {$sign * 1.72}]
    set gate [expr {$sign * 1.5}]
    rect metal1 [expr {$drain - 0.13}] -7.1 [expr {$drain + 0.13}] -5.2
    rect via1 [expr {$drain - 0.13}] -7.05 [expr {$drain + 0.13}] -5.25
    rect metal2 [expr {$drain - 0.13}] -7.1 [expr {$drain + 0.13}] -2.9
    rect metal1 [expr {$gate - 0.145}] -4.995 [expr {$gate + 0.145}] -4.1
    rect metal1 [expr {$source - 0.115}] -8.1 [expr {$source + 0.115}] -7.1
}

# Ring the switch and tie its ring to the outer ring
tap_ring -4.7 -8.6 4.7 4.4 0.6
rect metal1 -0.3 4.4 0.3 9.2

# Take the switch gate down to the top plate of CG
via_stack 0 -3.85 metal4
rect metal4 -0.5 -11.0 0.5 -3.5

# Tie the bottom plate of CG to the guard ring
foreach x {-3.8 3.8} {
    rect metal1 [expr {$x - 0.35}] -9.95 [expr {$x + 0.35}] -8.5
    via_stack $x -9.6 metal3
    rect metal3 [expr {$x - 0.35}] -10.2 [expr {$x + 0.35}] -9.25
}

# Contact the snake heads of ROA, ROB and RD2
foreach sign {-1 1} {
    head_contact [expr {$sign * ($xro - 3.32)}] -11.16
    head_contact [expr {$sign * ($xro + 3.32)}] -31.57
}
head_contact 14.11 -35.66
head_contact -14.11 -53.5

# Join ROA and ROB to the bottom plates of CBA and CBB
foreach sign {-1 1} {
    set x [expr {$sign * ($xro - 3.32)}]
    via_stack $x -9.55 metal3
    rect metal3 [expr {$x - 0.35}] -9.9 [expr {$x + 0.35}] -7.9
}

# Run CT under CG and out at the bottom edge
foreach sign {-1 1} {
    set x [expr {$sign * ($xro + 3.32)}]
    via_stack $x -31.0 metal3
    rect metal3 [expr {$x - 0.35}] -32.9 [expr {$x + 0.35}] -30.65
}
rect metal3 [expr {-$xro - 3.67}] -32.9 [expr {$xro + 3.67}] -32.3
rect metal3 -0.6 -59.9 0.6 -32.3
pin CT metal3 -0.6 -59.9 0.6 -59.4

# Run BG from the top plate of CG to RD1 and RD2
rect metal4 5.5 -34.5 7.5 -29.5
via_stack 6.5 -34.0 metal4
rect metal2 6.15 -34.35 16.35 -33.65
via_stack 14.11 -34.0 metal2
via_stack 16.0 -34.0 metal2

# Take RD1 down to BAND and RD2 down to the outer ring
via_stack 16.0 -57.0 metal2
rect metal2 15.65 -59.9 16.35 -56.65
pin BAND metal2 15.65 -59.9 16.35 -59.4
rect metal1 -14.26 -58.9 -13.96 -51.4

# Draw the outer ring on VSS
tap_ring -24.5 -59.4 24.5 9.8 0.6
pin VSS metal1 -24.5 -59.4 -23.9 -58.8

# Take the tank nodes up to the top edge on metal4
rect metal4 -22.2 6.5 -7.7 10.3
rect metal4 7.7 6.5 22.2 10.3
pin TP metal4 -22.2 9.8 -7.7 10.3
pin TN metal4 7.7 9.8 22.2 10.3

finish_block kt_band
