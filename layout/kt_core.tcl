# kt_core layout

source [file join [file dirname [info script]] common.tcl]
start_block kt_core {VDD VSS EN BAND VTUNE VREF IREF TP TN CT NBIAS}

# Block origins, from the bottom
# The blocks are stacked on the axis, with gaps for the wiring between
# them. Each origin is the one given for the block in its own script.
set y_tail 0.0
set y_pair 259.6
set y_band 360.0
set y_fixed 389.0
set y_varactor 581.0
set y_rcm 375.5
set core_left -156.0
set core_right 156.0
set core_bottom -222.5
set core_top 661.0

# Place the blocks and RCM
set rcm [make_device res_high_po_5p73 {l 1.15 guard 0}]
place kt_tail TAIL 0 $y_tail
place kt_pair PAIR 0 $y_pair
place kt_band BAND 0 $y_band
place kt_fixed FIX 0 $y_fixed
place kt_varactor VAR 0 $y_varactor
place $rcm RCM 0 $y_rcm

# Tank rails on metal5
# The rails take the x range that every block's TP and TN pads share. Each
# pad is extended on metal4 and takes a via4 array above the MIM contacts
# under it, because Magic refuses a via4 that overlaps a subcell's via3.
set pads [list \
    [expr {$y_pair + 32.0}] [expr {$y_pair + 33.7}] [expr {$y_pair + 36.2}] \
    [expr {$y_band + 6.5}] [expr {$y_band + 8.0}] [expr {$y_band + 12.2}] \
    [expr {$y_fixed + 55.0}] [expr {$y_fixed + 61.2}] [expr {$y_fixed + 64.6}] \
    [expr {$y_varactor + 74.0}] [expr {$y_varactor + 76.4}] [expr {$core_top - 0.2}]]
foreach {sign net} {-1 TP 1 TN} {
    set inner [expr {$sign * 15.0}]
    set outer [expr {$sign * 22.2}]
    rect metal5 $inner [lindex $pads 0] $outer $core_top
    foreach {y1 y2 y3} $pads {
        rect metal4 $inner $y1 $outer $y3
        rect via4 [expr {$sign * 15.4}] $y2 [expr {$sign * 21.8}] [expr {$y3 - 0.2}]
    }
    pin $net metal5 $inner [expr {$core_top - 0.5}] $outer $core_top
}

# Centre-tap rail on metal5
rect metal5 -2.0 238.7 2.0 $core_top
pin CT metal5 -2.0 [expr {$core_top - 0.5}] 2.0 $core_top

# Lift the pair's CT to the rail
# Magic merges a via3 and a via4 painted on one spot, so every stack here
# puts them side by side on a metal4 pad.
rect metal3 -1.2 240.8 1.2 243.5
rect metal4 -2.0 238.9 2.0 242.6
rect via4 -1.59 239.1 1.59 240.4
rect via3 -1.0 241.0 1.0 242.3

# Lift the band block's CT to the rail
rect metal4 -2.0 294.6 2.0 298.5
rect via4 -1.59 294.8 1.59 296.1
rect via3 -1.0 296.6 1.0 298.2
rect metal3 -1.2 296.4 1.2 300.1
rect metal3 -0.6 296.4 0.6 300.6

# Join RCM's lower head to the rail
set y1 [expr {$y_rcm - 2.6}]
set y2 [expr {$y_rcm - 0.8}]
rect metal2 -2.7 $y1 2.7 $y2
rect metal3 -2.7 $y1 2.7 $y2
rect via1 -2.5 [expr {$y1 + 0.2}] 2.5 [expr {$y2 - 0.2}]
rect via2 -2.5 [expr {$y1 + 0.2}] 2.5 [expr {$y2 - 0.2}]
rect metal4 -2.0 [expr {$y1 - 1.7}] 2.0 $y2
rect via3 -1.8 [expr {$y1 + 0.2}] 1.8 [expr {$y2 - 0.2}]
rect via4 -1.59 [expr {$y1 - 1.5}] 1.59 [expr {$y1 - 0.2}]

# Common source from the tail to the pair
# CS carries the whole tail current, so the link is a wide metal4 plate
# that splits into the pair's two straps around the CT via stack.
rect metal4 -14.0 235.0 14.0 238.3
rect metal4 -14.0 238.3 -4.0 243.5
rect metal4 4.0 238.3 14.0 243.5

# Run ENB to the keeper gate
rect metal3 16.0 235.0 17.0 236.3
rect via2 16.25 235.6 16.75 236.1
rect metal2 -1.95 235.5 17.0 236.2
rect metal2 -1.95 235.5 -1.45 243.5

# Run VG round the right side into the pair's VG line
set y_vg [expr {$y_pair - 6.8}]
rect metal3 12.0 235.0 13.0 238.0
rect metal3 12.0 237.2 50.4 238.0
rect metal3 49.6 237.2 50.4 [expr {$y_vg + 0.7}]
rect via2 49.75 [expr {$y_vg + 0.05}] 50.25 [expr {$y_vg + 0.55}]
rect metal2 47.0 $y_vg 50.4 [expr {$y_vg + 0.6}]

# Run BAND from the band block round the left side to the tail
rect metal2 15.65 296.0 16.35 300.6
rect metal2 -154.0 296.0 16.35 297.0
rect metal2 -154.0 -221.5 -153.0 297.0
rect metal2 -154.0 -221.5 -69.7 -220.5
rect metal2 -70.3 $core_bottom -69.7 -218.0
pin BAND metal2 -70.3 $core_bottom -69.7 [expr {$core_bottom + 0.5}]

# Bring the tail's bottom pins to the core's edge
rect metal2 69.7 $core_bottom 70.3 -218.0
pin EN metal2 69.7 $core_bottom 70.3 [expr {$core_bottom + 0.5}]
rect metal3 11.1 $core_bottom 13.7 -218.0
pin IREF metal3 11.1 $core_bottom 13.7 [expr {$core_bottom + 0.5}]

# Bring NBIAS out to the right edge
rect metal3 149.0 207.6 $core_right 208.4
pin NBIAS metal3 [expr {$core_right - 0.5}] 207.6 $core_right 208.4

# Run VDD up the right side to kt_fixed and RCM's upper head
set y1 [expr {$y_rcm + 0.8}]
set y2 [expr {$y_fixed - 9.5}]
rect metal3 149.0 214.3 $core_right 215.7
rect metal3 151.0 214.3 $core_right $y2
rect metal3 -4.595 $y1 $core_right $y2
rect metal3 -4.595 $y1 -3.895 [expr {$y_fixed - 8.5}]
rect metal2 -2.7 $y1 2.7 [expr {$y1 + 1.8}]
rect via1 -2.5 [expr {$y1 + 0.2}] 2.5 [expr {$y1 + 1.6}]
rect via2 -2.5 [expr {$y1 + 0.2}] 2.5 [expr {$y1 + 1.6}]
pin VDD metal3 [expr {$core_right - 0.5}] 214.3 $core_right 219.3

# Run VTUNE and VREF from the varactors out to the left edge
set y_vt [expr {$y_varactor - 128.6}]
rect metal2 -2.0 $y_vt 2.0 [expr {$y_varactor - 123.5}]
rect metal2 $core_left $y_vt 2.0 [expr {$y_vt + 1.0}]
pin VTUNE metal2 $core_left $y_vt [expr {$core_left + 0.5}] [expr {$y_vt + 1.0}]
set y_vr [expr {$y_varactor - 126.8}]
rect metal4 -10.0 $y_vr -4.0 [expr {$y_varactor - 123.5}]
rect via3 -9.8 [expr {$y_vr + 0.2}] -4.2 [expr {$y_vr + 1.2}]
rect metal3 $core_left $y_vr -4.0 [expr {$y_vr + 1.4}]
pin VREF metal3 $core_left $y_vr [expr {$core_left + 0.5}] [expr {$y_vr + 1.4}]

# Tie the VSS rings together on metal1
# The pair's own ring is reached through its keeper's ring at its bottom
# edge, and side straps carry the tail's ring up to the band block's.
rect metal1 -3.0 234.4 3.0 243.6
foreach sign {-1 1} {
    rect metal1 [expr {$sign * 54.0}] 234.4 [expr {$sign * 60.0}] 303.6
    rect metal1 [expr {$sign * 23.9}] 300.6 [expr {$sign * 60.0}] 303.6
    rect metal1 [expr {$sign * 10.0}] 369.2 [expr {$sign * 24.5}] 380.6
    rect metal1 [expr {$sign * 30.0}] 451.0 [expr {$sign * 60.0}] 457.6
}
rect metal1 -40.0 $core_bottom -30.0 -217.9
pin VSS metal1 -40.0 $core_bottom -30.0 [expr {$core_bottom + 0.5}]

finish_block kt_core [list $rcm]
