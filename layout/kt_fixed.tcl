# kt_fixed layout

source [file join [file dirname [info script]] common.tcl]
start_block kt_fixed {TP TN VDD VSS}

# Capacitor array geometry
# Each side has two rows of 37 gates of 5 um at L = 0.5, centred at
# x = 32.21 on the right (side B) and mirrored on the left (side A). The
# generator contacts every gate at both ends, and the rows are 7 um apart,
# so the gate pads between them meet in one bar.
set pitch 0.79
set gates 37
set row_x 32.21
set row_y {-3.5 3.5}
set bar_x1 [expr {$row_x - 14.5}]
set bar_x2 [expr {$row_x + 14.5}]
proc stripe_x {s} { return [expr {$::row_x + ($s - $::gates / 2.0) * $::pitch}] }

# Draw the devices
# The MIM generator clamps each side to 30 um unless wmax and lmax are raised.
set cx [make_device cap_mim_m3_1 {w 52.9 l 52.9 wmax 100 lmax 100}]
set mf [make_device nfet_01v8 {w 5 l 0.5 nf 37 guard 0}]
set mbf [make_device nfet_01v8 {w 5 l 5 nf 4 guard 0}]
set rg [make_device res_high_po_0p35 {l 2.2 guard 0}]

# Size the snakes by their extracted length
# Magic extracts a snake a little shorter than nx times l, so the segment
# lengths below were set from the extracted netlist (RT 95 um, RB 336 um).
set rt_length 24.69
set rb_length 42.4
set rt [make_device res_high_po_0p35 [list l $rt_length nx 4 snake 1 guard 0]]
set rb [make_device res_high_po_0p35 [list l $rb_length nx 8 snake 1 guard 0]]

# Place the devices
# Side B is drawn on the right and side A is its mirror image on the left.
# The MIM origin sits 0.73 um right of the capacitor's centre, and its
# bottom plate starts at y = 8, just above the top gate bar.
set xcx 40.38
set ycx 34.65
set ymbf 10.0
set ysnake 14.0
set xrt -3.0
set xrb 3.5
place $cx CXB $xcx $ycx
place $cx CXA [expr {-$xcx}] $ycx h
foreach y $row_y index {0 1} {
    place $mf MFB$index $row_x $y
    place $mf MFA$index [expr {-$row_x}] $y h
}
place $mbf MBF 0 $ymbf
place $rg RGB 6.0 0 90
place $rg RGA -6.0 0 90
place $rt RT $xrt [expr {$ysnake + $rt_length / 2}]
place $rb RB $xrb [expr {$ysnake + $rb_length / 2}]

foreach sign {-1 1} {

    # Tie every source and drain stripe to a VSS band over its row
    foreach y $row_y {
        for {set s 0} {$s <= $gates} {incr s} {
            set x [expr {$sign * [stripe_x $s]}]
            rect metal1 [expr {$x - 0.13}] [expr {$y - 2.2}] [expr {$x + 0.13}] [expr {$y + 2.2}]
            rect via1 [expr {$x - 0.13}] [expr {$y - 2.15}] [expr {$x + 0.13}] [expr {$y + 2.15}]
        }
    }

    # Gate bars on metal1 to metal3 over both rows of pads
    foreach {y1 y2} {-7.3 -6.16  -0.84 0.84  6.16 7.3} {
        set x1 [expr {$sign * $bar_x1}]
        set x2 [expr {$sign * $bar_x2}]
        rect metal1 $x1 $y1 $x2 $y2
        rect metal2 $x1 $y1 $x2 $y2
        set x1 [expr {$sign * ($bar_x1 + 0.1)}]
        set x2 [expr {$sign * ($bar_x2 - 0.1)}]
        rect via1 $x1 [expr {$y1 + 0.1}] $x2 [expr {$y2 - 0.1}]
        rect via2 $x1 [expr {$y1 + 0.1}] $x2 [expr {$y2 - 0.1}]
    }

    # Run the gate net straight up into the bottom plate of its CX
    rect metal3 [expr {$sign * ($bar_x1 - 0.15)}] -7.3 [expr {$sign * ($bar_x2 + 0.15)}] 8.3
}

# VSS bands across the block
# The bands of both sides meet over the axis, where they widen into a
# plate down to the ring and up over MBF, so the tank current that runs
# from one side's array to the other crosses the axis on wide metal.
foreach y $row_y {
    rect metal2 -69.0 [expr {$y - 2.2}] 69.0 [expr {$y + 2.2}]
    foreach sign {-1 1} {
        rect via1 [expr {$sign * 68.5}] [expr {$y - 2.1}] [expr {$sign * 68.9}] [expr {$y + 2.1}]
    }
}
rect metal2 -13.4 -9.0 13.4 -1.3
rect via1 -13.3 -8.9 13.3 -8.5
rect metal2 -12.4 1.3 12.4 12.2

# Tie the stripes of MBF to the plate
foreach s {-2 -1 0 1 2} {
    set x [expr {$s * 5.29}]
    rect metal1 [expr {$x - 0.13}] [expr {$ymbf - 2.2}] [expr {$x + 0.13}] [expr {$ymbf + 2.2}]
    rect via1 [expr {$x - 0.13}] [expr {$ymbf - 2.15}] [expr {$x + 0.13}] [expr {$ymbf + 2.15}]
}

# Join the gate pads of MBF at both ends into a ring on BF
rect metal1 -10.415 [expr {$ymbf - 3.2}] 10.415 [expr {$ymbf - 2.66}]
rect metal1 -10.415 [expr {$ymbf + 2.66}] 10.415 [expr {$ymbf + 3.2}]
foreach sign {-1 1} {
    rect metal1 [expr {$sign * 10.9}] [expr {$ymbf - 3.2}] [expr {$sign * 11.2}] [expr {$ymbf + 3.2}]
    rect metal1 [expr {$sign * 10.4}] [expr {$ymbf - 3.2}] [expr {$sign * 11.2}] [expr {$ymbf - 2.66}]
    rect metal1 [expr {$sign * 10.4}] [expr {$ymbf + 2.66}] [expr {$sign * 11.2}] [expr {$ymbf + 3.2}]
}

# Tap strips beside MBF
# The outer ring alone leaves MBF's diffusion more than 15 um from a tap.
foreach sign {-1 1} {
    set x1 [expr {$sign * 11.8}]
    set x2 [expr {$sign * 12.4}]
    foreach layer {psd locali metal1} {
        rect $layer $x1 [expr {$ymbf - 3.2}] $x2 [expr {$ymbf + 3.2}]
    }
    set x1 [expr {$sign * 12.015}]
    set x2 [expr {$sign * 12.185}]
    rect psc $x1 [expr {$ymbf - 3.0}] $x2 [expr {$ymbf + 3.0}]
    rect mcon $x1 [expr {$ymbf - 3.0}] $x2 [expr {$ymbf + 3.0}]
    rect via1 [expr {$sign * 11.97}] [expr {$ymbf - 3.1}] [expr {$sign * 12.23}] [expr {$ymbf + 2.15}]
}

# Gate resistors between BF and the gate sheets
# RGA and RGB lie on their sides between the VSS bands. Their inner heads
# meet on a metal1 bar, and their outer heads rise to metal3.
rect metal1 -4.955 -0.2 4.955 0.2
rect metal1 -0.2 -0.2 0.2 [expr {$ymbf - 2.66}]
foreach sign {-1 1} {
    set x [expr {$sign * 8.1}]
    via_stack $x 0 metal3
    rect metal3 $x -0.35 [expr {$sign * ($bar_x1 + 0.2)}] 0.35
}

# Contact the snake heads
set rt_half [expr {1.5 * 0.83}]
set rb_half [expr {3.5 * 0.83}]
foreach x [list [expr {$xrt - $rt_half}] [expr {$xrt + $rt_half}] [expr {$xrb - $rb_half}] [expr {$xrb + $rb_half}]] {
    head_contact $x $ysnake
}

# Join RT and RB at BF and down to MBF
rect metal1 [expr {$xrt + $rt_half - 0.125}] [expr {$ymbf + 3.2}] [expr {$xrb - $rb_half + 0.125}] [expr {$ysnake + 0.3}]

# Take the VSS end of RB down to the plate
set x [expr {$xrb + $rb_half}]
rect metal1 [expr {$x - 0.35}] [expr {$ysnake + 0.025}] [expr {$x + 0.35}] [expr {$ysnake + 0.8}]
rect via1 [expr {$x - 0.2}] [expr {$ysnake + 0.2}] [expr {$x + 0.2}] [expr {$ysnake + 0.6}]
rect metal2 [expr {$x - 0.35}] 12.0 [expr {$x + 0.35}] [expr {$ysnake + 0.8}]

# Take the VDD end of RT down to the bottom edge on metal3
set x [expr {$xrt - $rt_half}]
via_stack $x [expr {$ysnake + 0.6}] metal3
rect metal3 [expr {$x - 0.35}] -9.0 [expr {$x + 0.35}] [expr {$ysnake + 0.95}]
pin VDD metal3 [expr {$x - 0.35}] -9.0 [expr {$x + 0.35}] -8.5

# Substrate ring on VSS around the block
tap_ring -69.0 -9.0 69.0 62.6 0.6
pin VSS metal1 -69.0 -9.0 -68.4 -8.4

# Tank pins on the top plates of CX
# The metal4 stays clear of the bottom-plate strip at the outer edge of
# each CX.
rect metal4 -65.0 55.0 -15.0 62.6
rect metal4 15.0 55.0 65.0 62.6
pin TP metal4 -65.0 62.1 -15.0 62.6
pin TN metal4 15.0 62.1 65.0 62.6

finish_block kt_fixed
