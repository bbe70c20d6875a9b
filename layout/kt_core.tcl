# kt_core layout

source [file join [file dirname [info script]] common.tcl]
start_block kt_core {VDD VSS EN BAND VTUNE VREF IREF TP TN CT NBIAS}
rail_open kt_core

# Set the port and the rails
# The inductor meets TP and TN at the top edge, on two metal5 rails side
# by side on the axis. Every tank block joins them within the top 72 um.
set core_top 483.0
set core_right 156.0
set core_bottom -222.5
set rail_width 14.0
set rail_gap 2.0
set tp_x1 [expr {-$rail_gap / 2 - $rail_width}]
set tp_x2 [expr {-$rail_gap / 2}]
set tn_x1 [expr {$rail_gap / 2}]
set tn_x2 [expr {$rail_gap / 2 + $rail_width}]
set tp_axis [expr {($tp_x1 + $tp_x2) / 2}]
set tn_axis [expr {($tn_x1 + $tn_x2) / 2}]
proc depth {d} { return [expr {$::core_top - $d}] }

# Set the strap levels, as depths below the port
# Each block's TP and TN straps lie one over the other, metal5 over
# metal4, from the rails to its near pad, because a broadside pair has far
# less loop inductance than two straps side by side. The overlaps put
# about 70 fF more across the tank, which kt_fixed's MOS capacitor was cut
# to make up for. Over its own pad and top plate a near strap widens into
# the block, where it adds no capacitance across the tank.
set fixed_tp {0.0 9.5}
set fixed_tn {0.0 9.5}
set fixed_tn_plate {0.0 21.5}
set fixed_tp_centre {0.0 30.0}
set fixed_tp_tab {0.0 6.5}
set shared_tn {24.5 38.5}
set band_tn_tab {21.5 26.9}
set right_tp {27.3 37.0}
set band_tp_plate {10.7 27.3}
set var_tp_plate {27.3 48.2}
set pair_tp {61.0 69.3}
set pair_tn {63.3 71.3}
set pair_tn_plate {63.3 80.0}

# Set the block origins
# The band bank is placed upside down, so its pads face the varactors'.
set x_fixed -86.25
set y_fixed [depth 61.65]
set x_pair -37.6
set y_pair [depth [expr {[lindex $pair_tn 1] + 34.5}]]
set x_band 50.85
set y_band [depth 13.925]
set x_var 80.75
set y_var [depth 117.2]
set x_rcm -80.0
set y_rcm [expr {$y_pair - 53.3 - 15.2}]

# Set the keeper's gate network, between VDD and the CS plate
# RK takes three segments of 21.3 um, which extract at about 60 um.
set x_rk -87.0
set y_rk 252.0
set x_kd -83.0
set y_kd 246.0
set x_ck -66.0
set y_ck 276.0

# Place the blocks, RCM and the keeper's gate network
set rcm [make_device res_high_po_5p73 {l 1.15 guard 0}]
set keeper_resistor [make_device res_high_po_0p35 {l 21.3 nx 3 snake 1 guard 0}]
set keeper_cap [make_device cap_mim_m3_1 {w 22 l 22}]
set keeper_diode [make_device nfet_01v8 {w 2 l 0.15 nf 1 guard 0}]
place kt_tail TAIL 0 0
place kt_fixed FIX $x_fixed $y_fixed
place kt_pair PAIR $x_pair $y_pair
place kt_band BAND $x_band $y_band v
place kt_varactor VAR $x_var $y_var
place $rcm RCM $x_rcm $y_rcm
place $keeper_resistor RK $x_rk $y_rk
place $keeper_cap CK $x_ck $y_ck
place $keeper_diode MKD $x_kd $y_kd

# Draw a horizontal strap as a rail bar between two depths
proc strap {net layer x1 x2 levels} {
    lassign $levels d1 d2
    rail_bar $net $layer $x1 [depth $d2] $x2 [depth $d1]
}

# Paint a rectangle between two depths
proc level_rect {layer x1 x2 levels} {
    lassign $levels d1 d2
    rect $layer $x1 [depth $d2] $x2 [depth $d1]
}

# Find the centre line of a strap level
proc mid {levels} {
    return [depth [expr {([lindex $levels 0] + [lindex $levels 1]) / 2}]]
}

# Drop a via4 array over a metal4 area, inset from its edges
proc via4_array {x1 y1 x2 y2} {
    rect via4 [expr {min($x1, $x2) + 0.4}] [expr {min($y1, $y2) + 0.4}] [expr {max($x1, $x2) - 0.4}] [expr {max($y1, $y2) - 0.4}]
}

# Run the rails from the port down to the pair's straps
rail_bar TP metal5 $tp_x1 [depth [lindex $pair_tp 1]] $tp_x2 $core_top
rail_bar TN metal5 $tn_x1 [depth [lindex $pair_tn 1]] $tn_x2 $core_top
rail_port TP $tp_axis $core_top
rail_port TN $tn_axis $core_top
pin TP metal5 $tp_x1 [expr {$core_top - 0.5}] $tp_x2 $core_top
pin TN metal5 $tn_x1 [expr {$core_top - 0.5}] $tn_x2 $core_top

# Stack metal4 under the rails between the straps that cross them
# Each rail takes metal4 of its own net wherever no strap of the other net
# crosses under it, which cuts the rails' resistance by a third. The
# metal4 stops 1 um short of the rails' inner edges, off the centre tap's
# metal3 corridor.
set tp_stack [list [expr {[lindex $fixed_tn 1] + 0.4}] [expr {[lindex $pair_tn 0] - 0.4}]]
set tn_stack_upper [list 0.0 [expr {[lindex $right_tp 0] - 0.4}]]
set tn_stack_lower [list [expr {[lindex $right_tp 1] + 0.4}] [lindex $pair_tn 1]]
set tp_stack_x2 -2.0
set tn_stack_x1 2.0
foreach {net x1 x2 levels} [list TP $tp_x1 $tp_stack_x2 $tp_stack TN $tn_stack_x1 $tn_x2 $tn_stack_upper \
        TN $tn_stack_x1 $tn_x2 $tn_stack_lower] {
    lassign $levels d1 d2
    rail_bar $net metal4 $x1 [depth $d2] $x2 [depth $d1]
    via4_array $x1 [depth $d2] $x2 [depth $d1]
}

# Strap kt_fixed, left of the rails at the top
# The TN strap runs under the TP strap and widens into the TN pad. TP
# widens over the block's centre, short of CXB's bottom-plate strip, and
# reaches its own pad through a metal4 tab at the pad's inner end, above
# the MIM so that via4 clears the MIM contacts.
set fixed_edge [expr {$x_fixed + 69.125}]
set fixed_tn_end [expr {$x_fixed + 15.0}]
set fixed_tp_end [expr {$x_fixed - 15.0}]
set fixed_tab_end [expr {$fixed_tp_end - 8.0}]
set fixed_centre_end [expr {$x_fixed + 12.5}]
strap TP metal5 $fixed_centre_end $tp_axis $fixed_tp
strap TP metal5 $fixed_tab_end $fixed_centre_end $fixed_tp_centre
strap TN metal4 $fixed_edge $tn_axis $fixed_tn
strap TN metal4 $fixed_tn_end $fixed_edge $fixed_tn_plate
level_rect metal4 $fixed_tab_end $fixed_tp_end $fixed_tp_tab
via4_array $fixed_tab_end [depth 5.3] $fixed_tp_end [depth [lindex $fixed_tp_tab 0]]
rail_tap fixed TP [expr {($fixed_tab_end + $fixed_tp_end) / 2}] [mid $fixed_tp_centre]
rail_tap fixed TN $fixed_tn_end [mid $fixed_tn_plate]

# Strap kt_band and kt_varactor, right of the rails
# Both blocks take TN from one metal5 strap and TP from the metal4 strap
# under it, which widens up into the band bank's TP pad and down into the
# varactors'. The band bank's TN pad drops to the TN strap on a metal4 tab
# above the TP strap.
set band_edge [expr {$x_band - 33.725}]
set band_tp_end [expr {$x_band - 7.7}]
set band_tn_end [expr {$x_band + 7.7}]
set band_tn_pad_end [expr {$x_band + 22.2}]
set var_plate [expr {$x_var - 60.0}]
set var_tp_end [expr {$x_var - 1.5}]
set var_tn_end [expr {$x_var + 1.5}]
set var_tab_end [expr {$var_tn_end + 6.0}]
strap TN metal5 $tn_axis $var_tab_end $shared_tn
strap TP metal4 $tp_axis $var_plate $right_tp
strap TP metal4 $var_plate $var_tp_end $var_tp_plate
strap TP metal4 $band_edge $band_tp_end $band_tp_plate
via4_array $tp_x1 [depth [lindex $right_tp 1]] $tp_x2 [depth [lindex $right_tp 0]]
level_rect metal4 $band_tn_end $band_tn_pad_end $band_tn_tab
via4_array $band_tn_end [depth [lindex $band_tn_tab 1]] $band_tn_pad_end [depth [lindex $shared_tn 0]]
set var_tab [list [lindex $shared_tn 0] 40.7]
level_rect metal4 $var_tn_end $var_tab_end $var_tab
via4_array $var_tn_end [depth [lindex $shared_tn 1]] $var_tab_end [depth [lindex $shared_tn 0]]
rail_tap band TP $band_tp_end [mid $band_tp_plate]
rail_tap band TN [expr {$band_tn_end + 2.75}] [mid $shared_tn]
rail_tap varactor TP $var_tp_end [mid $var_tp_plate]
rail_tap varactor TN [expr {$var_tn_end + 1.5}] [mid $shared_tn]

# Strap kt_pair, left of the rails at their lower end
# The pair's short TP strap lies over its TN strap, which widens over the
# top plate of C1A.
set pair_tn_end [expr {$x_pair + 2.0}]
set pair_tn_plate_end [expr {$x_pair + 26.0}]
set pair_tp_end [expr {$x_pair - 2.0}]
set pair_tab_end [expr {$pair_tp_end - 8.0}]
strap TP metal5 $pair_tab_end $tp_axis $pair_tp
strap TN metal4 $pair_tn_plate_end $tn_axis $pair_tn
strap TN metal4 $pair_tn_end $pair_tn_plate_end $pair_tn_plate
rect metal4 $pair_tab_end [depth [expr {[lindex $pair_tn 1] + 1.0}]] $pair_tp_end [depth [lindex $pair_tp 0]]
via4_array $pair_tab_end [depth [lindex $pair_tp 1]] $pair_tp_end [depth [lindex $pair_tp 0]]
rail_tap pair TP [expr {($pair_tab_end + $pair_tp_end) / 2}] [mid $pair_tp]
rail_tap pair TN $pair_tn_end [mid $pair_tn_plate]

# Run the centre tap down the corridor under the rails
# CT leaves the port on metal3 between the rails, meets the band bank's
# CT near the top, and turns left just above the pair's straps, under the
# edge of kt_fixed, and down the left side of the pair to RCM.
set ct_turn {61.6 63.0}
set x_ct1 -90.2
set x_ct2 -86.0
rect metal3 -2.0 [depth [lindex $ct_turn 1]] 2.0 $core_top
pin CT metal3 -2.0 [expr {$core_top - 0.5}] 2.0 $core_top
rect metal3 -2.0 [expr {$y_band + 10.95}] [expr {$x_band - 33.1}] [expr {$y_band + 12.15}]
rect metal3 $x_ct1 [depth [lindex $ct_turn 1]] 2.0 [depth [lindex $ct_turn 0]]
rect metal3 $x_ct1 [expr {$y_rcm + 0.8}] $x_ct2 [depth [lindex $ct_turn 0]]

# Join RCM's heads
# The upper head takes CT from the left and from the keeper, the lower
# head takes VDD.
foreach {y1 y2} [list [expr {$y_rcm + 0.8}] [expr {$y_rcm + 2.6}] [expr {$y_rcm - 2.6}] [expr {$y_rcm - 0.8}]] {
    set x1 [expr {$x_rcm - 2.7}]
    set x2 [expr {$x_rcm + 2.7}]
    rect metal2 $x1 $y1 $x2 $y2
    rect metal3 $x1 $y1 $x2 $y2
    rect via1 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect via2 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}
rect metal3 $x_ct1 [expr {$y_rcm + 0.8}] $x_rcm [expr {$y_rcm + 2.6}]
set y_keeper [expr {$y_pair - 53.3}]
rect metal3 [expr {$x_pair - 1.2}] [expr {$y_rcm + 0.8}] [expr {$x_pair + 1.2}] [expr {$y_keeper + 0.5}]
rect metal3 $x_rcm [expr {$y_rcm + 0.8}] 9.0 [expr {$y_rcm + 2.6}]

# Drop CT to the tail's pin for the slice steering nfet
rect metal3 7.0 234.0 9.0 [expr {$y_rcm + 2.6}]

# Run VDD from the right edge over the tail to the left side
# VDD crosses the tail's top pins on metal2 and climbs on metal3 past the
# pair to kt_fixed and RCM.
set y_vdd 236.5
set x_vdd [expr {$x_fixed - 4.745}]
rect metal3 149.0 214.3 $core_right 215.7
rect metal3 151.0 214.3 153.0 [expr {$y_vdd + 0.35}]
rect metal2 $x_vdd [expr {$y_vdd - 0.35}] 153.0 [expr {$y_vdd + 0.35}]
rect via2 151.2 [expr {$y_vdd - 0.25}] 152.8 [expr {$y_vdd + 0.25}]
rect metal3 [expr {$x_vdd - 0.35}] [expr {$y_vdd - 0.35}] [expr {$x_vdd + 0.35}] [expr {$y_fixed + 0.5}]
rect via2 [expr {$x_vdd - 0.25}] [expr {$y_vdd - 0.25}] [expr {$x_vdd + 0.25}] [expr {$y_vdd + 0.25}]
rect metal3 [expr {$x_vdd - 0.35}] [expr {$y_rcm - 2.6}] $x_rcm [expr {$y_rcm - 0.8}]
pin VDD metal3 [expr {$core_right - 0.5}] 214.3 $core_right 219.3

# Link the common source from the tail to the pair
# CS carries the whole tail current, so the link is a wide metal4 plate
# from the pair's two pins, through its capacitors' top plates, down to
# the tail's pin.
set y_cs_turn 255.0
rect metal4 [expr {$x_pair - 14.0}] $y_cs_turn [expr {$x_pair + 14.0}] [expr {$y_keeper + 0.5}]
rect metal4 [expr {$x_pair - 14.0}] 234.0 5.0 $y_cs_turn

# Run VG up beside the pair into its gate line
set y_vg [expr {$y_pair - 6.5}]
rect metal3 12.0 234.0 13.0 [expr {$y_vg + 0.35}]
rect metal3 9.6 [expr {$y_vg - 0.35}] 13.0 [expr {$y_vg + 0.35}]
rect metal2 9.6 [expr {$y_vg - 0.35}] 10.3 [expr {$y_vg + 0.35}]
rect via2 9.7 [expr {$y_vg - 0.25}] 10.2 [expr {$y_vg + 0.25}]

# Run ENB over the tail to RK and MKD, and ENK from them up to the keeper
set y_enb 240.0
set y_enk 262.0
rect metal3 16.0 234.0 17.0 [expr {$y_enb + 0.35}]
rect via2 16.25 [expr {$y_enb - 0.25}] 16.75 [expr {$y_enb + 0.25}]
rect metal2 [expr {$x_rk - 1.13}] [expr {$y_enb - 0.35}] 17.0 [expr {$y_enb + 0.35}]
rect metal2 [expr {$x_rk + 0.53}] [expr {$y_enk - 0.35}] [expr {$x_pair - 1.45}] [expr {$y_enk + 0.35}]
rect metal2 [expr {$x_pair - 1.95}] [expr {$y_enk - 0.35}] [expr {$x_pair - 1.45}] [expr {$y_keeper + 0.5}]

# Contact RK's heads, the lower one on ENB and the upper one on ENK
foreach {x y1 y} [list [expr {$x_rk - 0.83}] [expr {$y_rk - 10.65}] [expr {$y_rk - 9.6}] \
        [expr {$x_rk + 0.83}] [expr {$y_rk + 8.49}] $y_enk] {
    head_contact $x $y1
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.4}] [expr {$x + 0.2}] [expr {$y + 0.4}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.3}] [expr {$x + 0.13}] [expr {$y + 0.3}]
    rect metal2 [expr {$x - 0.3}] [expr {$y - 0.4}] [expr {$x + 0.3}] [expr {$y + 0.4}]
}
rect metal2 [expr {$x_rk - 1.13}] [expr {$y_enb - 0.35}] [expr {$x_rk - 0.53}] [expr {$y_rk - 9.2}]

# Wire MKD as a diode from ENB to ENK
# Its drain and its lower gate rail drop to the ENB line, and its source
# rises to the ENK line. The upper gate rail only gives the gate contact
# its minimum metal1 area.
foreach {dx y1 y2} {-0.22 -0.95 -0.2 0.22 0.2 0.95} {
    set x [expr {$x_kd + $dx}]
    rect metal1 [expr {$x - 0.13}] [expr {$y_kd + $y1}] [expr {$x + 0.13}] [expr {$y_kd + $y2}]
    rect via1 [expr {$x - 0.13}] [expr {$y_kd + $y1 + 0.05}] [expr {$x + 0.13}] [expr {$y_kd + $y2 - 0.05}]
}
set x1 [expr {$x_kd - 0.35}]
set x2 [expr {$x_kd + 0.35}]
rect metal1 $x1 [expr {$y_kd - 1.6}] $x2 [expr {$y_kd - 1.16}]
rect metal1 $x1 [expr {$y_kd + 1.16}] $x2 [expr {$y_kd + 1.6}]
rect via1 [expr {$x_kd - 0.13}] [expr {$y_kd - 1.55}] [expr {$x_kd + 0.13}] [expr {$y_kd - 1.21}]
rect metal2 $x1 [expr {$y_enb - 0.35}] $x2 [expr {$y_kd - 0.2}]
rect metal2 $x1 [expr {$y_kd + 0.2}] $x2 [expr {$y_enk + 0.35}]

# Take CK's top plate down to the ENK line on metal4
rect metal4 [expr {$x_ck - 0.5}] [expr {$y_enk - 0.35}] [expr {$x_ck + 0.5}] [expr {$y_ck - 10.0}]
via_stack $x_ck $y_enk metal4

# Run VTUNE and VREF from the varactors out to the right edge
set y_vt 239.5
set y_var_bottom [expr {$y_var - 124.0}]
rect metal2 [expr {$x_var - 2.0}] [expr {$y_vt - 0.5}] [expr {$x_var + 2.0}] [expr {$y_var_bottom + 0.5}]
rect metal2 [expr {$x_var - 2.0}] [expr {$y_vt - 0.5}] $core_right [expr {$y_vt + 0.5}]
pin VTUNE metal2 [expr {$core_right - 0.5}] [expr {$y_vt - 0.5}] $core_right [expr {$y_vt + 0.5}]
set y_vr 238.0
rect metal4 [expr {$x_var - 10.0}] [expr {$y_vr - 0.5}] [expr {$x_var - 4.0}] [expr {$y_var_bottom + 0.5}]
rect via3 [expr {$x_var - 9.8}] [expr {$y_vr - 0.3}] [expr {$x_var - 4.2}] [expr {$y_vr + 0.3}]
rect metal3 [expr {$x_var - 10.0}] [expr {$y_vr - 0.5}] $core_right [expr {$y_vr + 0.5}]
pin VREF metal3 [expr {$core_right - 0.5}] [expr {$y_vr - 0.5}] $core_right [expr {$y_vr + 0.5}]

# Run BAND from the band bank down the right edge and under the tail
set x_band_pin [expr {$x_band + 93.3}]
set y_band_pin [expr {$y_band + 11.6}]
rect metal2 $x_band_pin [expr {$y_band_pin - 0.35}] 154.5 [expr {$y_band_pin + 0.35}]
via_stack 154.0 $y_band_pin metal4
rect metal4 153.5 -222.0 154.5 [expr {$y_band_pin + 0.35}]
rect metal4 -70.5 -222.0 154.5 -221.0
via_stack -70.0 -221.5 metal4
rect metal2 -70.35 $core_bottom -69.65 -218.0
pin BAND metal2 -70.35 $core_bottom -69.65 [expr {$core_bottom + 0.5}]

# Bring the tail's bottom pins to the core's edge
rect metal2 69.7 $core_bottom 70.3 -218.0
pin EN metal2 69.7 $core_bottom 70.3 [expr {$core_bottom + 0.5}]
rect metal3 11.1 $core_bottom 13.7 -218.0
pin IREF metal3 11.1 $core_bottom 13.7 [expr {$core_bottom + 0.5}]

# Bring NBIAS out to the right edge
rect metal3 149.0 207.6 $core_right 208.4
pin NBIAS metal3 [expr {$core_right - 0.5}] 207.6 $core_right 208.4

# Tie the VSS rings and CK's bottom plate to the tail's ring on metal1
set y_tail_ring 234.4
rect metal1 [expr {$x_fixed - 69.0}] $y_tail_ring [expr {$x_fixed - 66.0}] [expr {$y_fixed + 0.6}]
rect metal1 [expr {$x_fixed - 69.0}] $y_tail_ring -148.0 235.0
rect metal1 [expr {$x_pair + 38.08}] $y_tail_ring [expr {$x_pair + 38.78}] [expr {$y_pair - 47.0}]
rect metal1 100.0 $y_tail_ring 103.0 [expr {$y_var_bottom + 0.6}]
rect metal1 140.0 [expr {$y_var + 77.4}] 143.0 [expr {$y_band - 9.2}]
rect metal1 -40.0 $core_bottom -30.0 -217.9
rect metal3 [expr {$x_ck + 11.9}] [expr {$y_ck - 1.0}] [expr {$x_ck + 13.45}] [expr {$y_ck + 1.0}]
via_stack [expr {$x_ck + 13.1}] $y_ck metal3
rect metal1 [expr {$x_ck + 12.75}] $y_tail_ring [expr {$x_ck + 13.45}] [expr {$y_ck + 0.35}]
pin VSS metal1 -40.0 $core_bottom -30.0 [expr {$core_bottom + 0.5}]

finish_block kt_core [list $rcm $keeper_resistor $keeper_cap $keeper_diode]
