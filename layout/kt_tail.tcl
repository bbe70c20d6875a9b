# kt_tail layout

source [file join [file dirname [info script]] common.tcl]
start_block kt_tail {VDD VSS IREF EN BAND CS VG NBIAS ENB CT}

# Mirror array map, top row first
# Every letter is one unit of W = 38 um (four fingers of 9.5 um, L = 7.5 um):
# R is MR, N is MN2, T is MT, S is MTS and D a spare dummy. The map is
# symmetric about both axes, so every device has its centroid at the origin.
# A ring of dummy units surrounds it.
set map {
    TTTDTTT
    TSTTTST
    TTTSTTT
    TTSTSTT
    STTTTTS
    TTTTTTT
    TSTTTST
    TTSTSTT
    TTTSTTT
    STTTTTS
    TSTTTST
    TTTTTTT
    TTSTSTT
    STTNTTS
    TTNRNTT
    NNRRRNN
    TTNRNTT
    STTNTTS
    TTSTSTT
    TTTTTTT
    TSTTTST
    STTTTTS
    TTTSTTT
    TTSTSTT
    TSTTTST
    TTTTTTT
    STTTTTS
    TTSTSTT
    TTTSTTT
    TSTTTST
    TTTDTTT
}
set columns 3
set rows 15
set pitch_x 33.0
set pitch_y 11.4
set lines [lreverse $map]
array set drain_net {R IREF N PD T X S XS}

# Metal3 tracks over each active column, as offsets from its centre
array set track {X {-13.7 -8.7} XS {-8.1 -5.6} PD {-5.0 -3.2} NB {-2.6 10.5} IREF {11.1 13.7}}

# Metal2 buses above and below the array
array set bus {PD {188.5 189.7} XS {190.3 192.8} X {193.4 198.4} NB {-191.6 -189.0} IREF {-193.4 -192.2}}

# Block outline
# The tap row at y_tap runs under the cascodes and the bias nfets.
set edge_x [expr {($columns + 1) * $pitch_x + 15.725}]
set ring_x [expr {$edge_x + 1.6}]
set bottom_y [expr {-($rows + 1) * $pitch_y}]
set top_y [expr {($rows + 1) * $pitch_y}]
set block_bottom -218.5
set block_top 235.0
set y_tap 199.0

# Check the map's counts and symmetry
# MR, MN2, MT and MTS need 190, 380, 6080 and 1520 um of width.
array set wanted {R 5 N 10 T 160 S 40 D 2}
array set count {R 0 N 0 T 0 S 0 D 0}
for {set j [expr {-$rows}]} {$j <= $rows} {incr j} {
    set line [lindex $lines [expr {$j + $rows}]]
    set mirror [lindex $lines [expr {$rows - $j}]]
    if {$line ne $mirror || $line ne [string reverse $line]} {
        error "array map row $j is not symmetric"
    }
    foreach letter [split $line ""] {
        incr count($letter)
    }
}
foreach letter [array names wanted] {
    if {$count($letter) != $wanted($letter)} {
        error "array map has $count($letter) units of $letter, not $wanted($letter)"
    }
}

# Look up the unit in column i and row j, the dummy ring included
proc unit_at {i j} {
    if {abs($i) > $::columns || abs($j) > $::rows} {
        return D
    }
    return [string index [lindex $::lines [expr {$j + $::rows}]] [expr {$i + $::columns}]]
}

# Find whether a column of the map holds a letter
proc column_has {letter i} {
    foreach line $::lines {
        if {[string index $line [expr {$i + $::columns}]] eq $letter} {
            return 1
        }
    }
    return 0
}

# Give the x extent of a net's track over column i
proc track_x {net i} {
    lassign $::track($net) x1 x2
    set x [expr {$i * $::pitch_x}]
    return [list [expr {$x + $x1}] [expr {$x + $x2}]]
}

# Tie the stripes of a device at (x, y) to two metal2 bands
# Stripe 0 and every second stripe go to the band named in first (low or
# high), the others to the opposite band. Returns the bands' x extent.
proc stripe_bands {x y stripes pitch half first} {
    set left [expr {$x - ($stripes - 1) * $pitch / 2.0}]
    set low [list [expr {$y - $half + 0.05}] [expr {$y - 0.2}]]
    set high [list [expr {$y + 0.2}] [expr {$y + $half - 0.05}]]
    for {set k 0} {$k < $stripes} {incr k} {
        set xs [expr {$left + $k * $pitch}]
        if {($k % 2 == 0) == ($first eq "low")} {
            lassign $low y1 y2
        } else {
            lassign $high y1 y2
        }
        rect metal1 [expr {$xs - 0.13}] $y1 [expr {$xs + 0.13}] $y2
        rect via1 [expr {$xs - 0.13}] [expr {$y1 + 0.05}] [expr {$xs + 0.13}] [expr {$y2 - 0.05}]
    }
    set x1 [expr {$left - 0.13}]
    set x2 [expr {2 * $x - $left + 0.13}]
    rect metal2 $x1 [lindex $low 0] $x2 [lindex $low 1]
    rect metal2 $x1 [lindex $high 0] $x2 [lindex $high 1]
    return [list $x1 $x2]
}

# Paint a gate rail on metal1 above (sign 1) or below (sign -1) a device
proc gate_rail {x1 x2 y half sign} {
    rect metal1 $x1 [expr {$y + $sign * ($half + 0.16)}] $x2 [expr {$y + $sign * ($half + 0.6)}]
}

# Drop a metal2 band to the tap row
proc to_tap {x1 x2 y2} {
    rect metal2 $x1 $::y_tap $x2 $y2
    rect via1 [expr {$x1 + 0.1}] [expr {$::y_tap + 0.1}] [expr {$x2 - 0.1}] [expr {$::y_tap + 0.4}]
}

# Put a via from metal2 to metal3 at (x, y)
proc via23 {x y} {
    rect metal2 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
    rect via2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal3 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
}

# Draw the devices
# MREP takes twelve fingers of 4.43 um (53.16 um against 53.2 um), because
# 53.2 / 12 is off the grid.
set unit [make_device nfet_01v8 {w 9.5 l 7.5 nf 4 guard 0 botc 0}]
set cascode [make_device nfet_01v8 {w 5 l 0.15 nf 108 guard 0}]
set slice [make_device nfet_01v8 {w 5 l 0.15 nf 54 guard 0}]
set switch [make_device nfet_01v8 {w 5 l 0.15 nf 8 guard 0}]
set mos_cap [make_device nfet_01v8 {w 10 l 12 nf 10 guard 0}]
set band_mos_cap [make_device nfet_01v8 {w 5 l 10 nf 2 guard 0}]
set diode [make_device nfet_01v8 {w 2.3 l 0.25 nf 1 guard 0}]
set replica [make_device nfet_01v8 {w 4.43 l 0.15 nf 12 guard 0}]
set pull_down [make_device nfet_01v8 {w 4 l 0.15 nf 1 guard 0}]
set buffer_diode [make_device nfet_01v8 {w 2.5 l 0.15 nf 1 guard 0}]
set mirror_pd [make_device pfet_01v8 {w 5 l 0.5 nf 4 guard 0}]
set mirror_vg [make_device pfet_01v8 {w 5 l 0.5 nf 8 guard 0}]
set mirror_out [make_device pfet_01v8 {w 5 l 0.5 nf 2 guard 0}]
set pull_up [make_device pfet_01v8 {w 2 l 0.15 nf 1 guard 0}]
set filter_resistor [make_device res_high_po_2p85 {l 1.4 guard 0}]
set replica_resistor [make_device res_high_po_1p41 {l 3.13 guard 0}]
set input_resistor [make_device res_high_po_0p35 {l 20 guard 0}]
set enable_cap [make_device cap_mim_m3_1 {w 16 l 16}]
set band_cap [make_device cap_mim_m3_1 {w 20 l 20}]

# Size the snakes by their extracted length
# Magic extracts a snake a few microns off nx times l. RVC takes five
# segments of 20.73 um and extracts at 100.01 um. RE2 and RT2 take 35
# segments of 20 um and extract at 700.26 um.
set gate_resistor [make_device res_high_po_0p35 {l 20.73 nx 5 snake 1 guard 0}]
set divider_resistor [make_device res_high_po_0p35 {l 20 nx 35 snake 1 guard 0}]

# Place the units
# The generator shifts a unit without bottom gate contacts down by
# 0.155 um, so its diffusion runs from -4.905 to 4.595 about the origin.
for {set j [expr {-$rows - 1}]} {$j <= $rows + 1} {incr j} {
    for {set i [expr {-$columns - 1}]} {$i <= $columns + 1} {incr i} {
        set name [format "M%s_%d_%d" [unit_at $i $j] [expr {$i + $columns + 1}] [expr {$j + $rows + 1}]]
        place $unit $name [expr {$i * $pitch_x}] [expr {$j * $pitch_y}]
    }
}

# Wire each unit
# Sources take vias to a metal2 band over the lower half of the unit and
# drains to a band over the upper half. Gates are joined by a rail above.
for {set j [expr {-$rows - 1}]} {$j <= $rows + 1} {incr j} {
    set y [expr {$j * $pitch_y}]
    for {set i [expr {-$columns - 1}]} {$i <= $columns + 1} {incr i} {
        set x [expr {$i * $pitch_x}]
        set letter [unit_at $i $j]

        # Drop vias on the stripes
        foreach k {0 1 2 3 4} {
            set xs [expr {$x + ($k - 2) * 7.79}]
            if {$k % 2 == 0} {
                set y1 [expr {$y - 4.55}]
                set y2 [expr {$y - 0.75}]
            } else {
                set y1 [expr {$y + 0.45}]
                set y2 [expr {$y + 4.25}]
            }
            rect metal1 [expr {$xs - 0.13}] $y1 [expr {$xs + 0.13}] $y2
            rect via1 [expr {$xs - 0.13}] [expr {$y1 + 0.05}] [expr {$xs + 0.13}] [expr {$y2 - 0.05}]
        }

        # Join the gates
        rect metal1 [expr {$x - 15.415}] [expr {$y + 4.755}] [expr {$x + 15.415}] [expr {$y + 5.305}]
        rect metal2 [expr {$x - 15.6}] [expr {$y + 4.755}] [expr {$x + 15.6}] [expr {$y + 5.305}]
        rect via1 [expr {$x - 15.3}] [expr {$y + 4.805}] [expr {$x + 15.3}] [expr {$y + 5.255}]

        # Draw the drain band, merged with the rail for MR and with everything for a dummy
        switch $letter {
            D { rect metal2 [expr {$x - 15.6}] [expr {$y - 4.55}] [expr {$x + 15.6}] [expr {$y + 5.305}] }
            R { rect metal2 [expr {$x - 15.6}] [expr {$y + 0.45}] [expr {$x + 15.6}] [expr {$y + 5.305}] }
            default { rect metal2 [expr {$x - 15.6}] [expr {$y + 0.45}] [expr {$x + 15.6}] [expr {$y + 4.25}] }
        }
        if {$letter eq "D"} continue

        # Take the drain up to its track
        lassign [track_x $drain_net($letter) $i] x1 x2
        rect via2 [expr {$x1 + 0.1}] [expr {$y + 0.5}] [expr {$x2 - 0.1}] [expr {$y + 4.2}]
        if {$letter eq "R"} continue

        # Take the rail to the NB track and bridge it to a right neighbour on NB
        lassign [track_x NB $i] x1 x2
        rect via2 [expr {$x1 + 0.1}] [expr {$y + 4.805}] [expr {$x2 - 0.1}] [expr {$y + 5.255}]
        if {[unit_at [expr {$i + 1}] $j] ni {D R}} {
            rect metal2 [expr {$x + 15.6}] [expr {$y + 4.755}] [expr {$x + $pitch_x - 15.6}] [expr {$y + 5.305}]
        }
    }

    # Run a substrate tap row under the units
    # Magic's latch-up rule wants every n-diffusion within 15 um of a
    # p-tap, which the ring cannot give to units of this width.
    set y1 [expr {$y - 5.8}]
    set y2 [expr {$y - 5.3}]
    foreach layer {psd locali metal1} {
        rect $layer -$ring_x $y1 $ring_x $y2
    }
    foreach layer {psc mcon} {
        rect $layer [expr {0.165 - $ring_x}] [expr {$y1 + 0.165}] [expr {$ring_x - 0.165}] [expr {$y2 - 0.165}]
    }
    rect via1 [expr {0.3 - $ring_x}] [expr {$y1 + 0.05}] [expr {$ring_x - 0.3}] [expr {$y2 - 0.05}]

    # Run the source band across the row, over the tap row and out to the ring
    rect metal2 -$ring_x $y1 $ring_x [expr {$y - 0.75}]
}

# Strap the source bands with VSS tracks between the columns
for {set i [expr {-$columns - 1}]} {$i <= $columns} {incr i} {
    set xt [expr {($i + 0.5) * $pitch_x}]
    rect metal3 [expr {$xt - 2.2}] [expr {$bottom_y - 5.8}] [expr {$xt + 2.2}] [expr {$top_y - 0.75}]
    for {set j [expr {-$rows - 1}]} {$j <= $rows + 1} {incr j} {
        set y [expr {$j * $pitch_y}]
        rect via2 [expr {$xt - 2.1}] [expr {$y - 5.75}] [expr {$xt + 2.1}] [expr {$y - 0.8}]
    }
}

# Run the tracks into their buses
# The drain tracks end in the buses above and the gate and IREF tracks in
# those below, each with a via on its own bus only. A track is drawn only
# over a column that holds its device.
foreach {net letter} {X T XS S PD N NB T IREF R} {
    lassign $bus($net) b1 b2
    set used {}
    for {set i [expr {-$columns}]} {$i <= $columns} {incr i} {
        if {![column_has $letter $i]} continue
        lappend used $i
        lassign [track_x $net $i] x1 x2
        if {$b1 > 0} {
            rect metal3 $x1 [expr {$bottom_y + 0.45}] $x2 $b2
        } else {
            rect metal3 $x1 $b1 $x2 [expr {$top_y + 4.25}]
        }
        rect via2 [expr {$x1 + 0.1}] [expr {$b1 + 0.05}] [expr {$x2 - 0.1}] [expr {$b2 - 0.05}]
    }
    set left [lindex [track_x $net [lindex $used 0]] 0]
    set right [lindex [track_x $net [lindex $used end]] 1]
    rect metal2 $left $b1 $right $b2
}

# Place the cascodes, the slice switch, its steering nfet, the band inverter and the VCF capacitor
set y_cascode 202.8
set y_switch 209.5
set x_steering 8.0
set y_steering 217.5
set y_mos_cap 228.0
set x_inverter 24.0
set y_inverter_n 219.0
set y_inverter_p 213.0
set x_band_mos_cap 44.0
place $cascode MC1 -42.0 $y_cascode
place $slice MCS 0 $y_cascode
place $cascode MC2 42.0 $y_cascode
place $switch MSW 0 $y_switch
place $switch MSB $x_steering $y_steering
place $pull_down MBN $x_inverter $y_inverter_n
place $pull_up MBP $x_inverter $y_inverter_p
place $band_mos_cap MBC $x_band_mos_cap $y_switch
place $mos_cap MCV1 -62.0 $y_mos_cap
place $mos_cap MCV2 62.0 $y_mos_cap

# Place the bias devices right of the cascodes
set y_nfet 204.0
set y_pfet 215.0
set y_gate_resistor 210.65
place $gate_resistor RVC 74.5 $y_gate_resistor
place $diode MCB 80.0 $y_nfet
place $buffer_diode MBB 86.0 $y_nfet
place $replica_resistor RREP 90.5 $y_nfet
place $replica MREP 101.0 $y_nfet
place $pull_down MPD 107.5 $y_nfet
place $pull_down MIN 112.0 $y_nfet
place $mirror_out MP4 80.0 $y_pfet
place $mirror_out MP3 86.0 $y_pfet
place $mirror_pd MP1 93.0 $y_pfet
place $mirror_vg MP2 101.0 $y_pfet
place $pull_up MIP 112.0 $y_pfet

# Place the filter resistor and the dividers below the array
# The BAND divider on the left is the mirror image of the EN divider.
set y_divider -204.5
place $filter_resistor RF 4.0 -197.6
place $input_resistor RE1 70.0 $y_divider
place $divider_resistor RE2 95.0 $y_divider
place $enable_cap CE 130.0 $y_divider
place $input_resistor RT1 -70.0 $y_divider
place $divider_resistor RT2 -95.0 $y_divider h
place $band_cap CT1 -130.0 $y_divider h

# Run the tap row under the cascodes and the bias nfets
foreach layer {psd locali metal1} {
    rect $layer -$ring_x $y_tap $ring_x [expr {$y_tap + 0.5}]
}
foreach layer {psc mcon} {
    rect $layer [expr {0.165 - $ring_x}] [expr {$y_tap + 0.165}] [expr {$ring_x - 0.165}] [expr {$y_tap + 0.335}]
}

# Tie the cascode stripes
# Sources take the lower band and drains the upper band. The sources of
# MC1 and MC2 run down on metal2 into the X bus, and those of MCS on a
# metal3 stub over it into the XS bus.
foreach {x stripes} {-42.0 109 0 55 42.0 109} {
    lassign [stripe_bands $x $y_cascode $stripes 0.48 2.5 low] x1 x2
    rect metal3 $x1 [expr {$y_cascode + 0.2}] $x2 [expr {$y_cascode + 2.45}]
    rect via2 [expr {$x1 + 0.05}] [expr {$y_cascode + 0.25}] [expr {$x2 - 0.05}] [expr {$y_cascode + 2.4}]
    if {$x == 0} {
        rect metal3 $x1 [expr {$y_cascode - 2.45}] $x2 [expr {$y_cascode - 0.2}]
        rect via2 [expr {$x1 + 0.05}] [expr {$y_cascode - 2.4}] [expr {$x2 - 0.05}] [expr {$y_cascode - 0.25}]
        continue
    }
    rect metal2 $x1 [lindex $bus(X) 1] $x2 [expr {$y_cascode - 0.2}]
    rect via3 [expr {$x1 + 0.1}] [expr {$y_cascode + 0.3}] [expr {$x2 - 0.1}] [expr {$y_cascode + 2.35}]
}
lassign $bus(XS) b1 b2
rect metal3 -8.0 $b1 8.0 [expr {$y_cascode - 0.2}]
rect via2 -7.9 [expr {$b1 + 0.05}] 7.9 [expr {$b2 - 0.05}]

# Rail the cascode gates above and below, out to the VCF risers
gate_rail -69.8 69.8 $y_cascode 2.5 1
gate_rail -69.8 69.8 $y_cascode 2.5 -1

# Wire the slice switch
# Its sources (YS) drop on metal2 to the drain band of MCS, and its drains
# join CS through metal3.
lassign [stripe_bands 0 $y_switch 9 0.48 2.5 low] x1 x2
rect metal2 -1.9 [expr {$y_cascode + 0.2}] 1.9 [expr {$y_switch - 0.2}]
rect metal3 $x1 [expr {$y_switch + 0.2}] $x2 [expr {$y_switch + 2.45}]
rect via2 [expr {$x1 + 0.05}] [expr {$y_switch + 0.25}] [expr {$x2 - 0.05}] [expr {$y_switch + 2.4}]
rect via3 [expr {$x1 + 0.1}] [expr {$y_switch + 0.3}] [expr {$x2 - 0.1}] [expr {$y_switch + 2.35}]
gate_rail -2.2 2.9 $y_switch 2.5 1
gate_rail -2.2 2.9 $y_switch 2.5 -1
rect metal1 2.5 [expr {$y_switch - 3.1}] 2.9 [expr {$y_switch + 3.1}]

# Spread CS on metal4 over the drains and run it up to the top edge
rect metal4 -68.1 [expr {$y_cascode + 0.2}] 68.1 [expr {$y_switch + 2.45}]
rect metal4 -5.0 [expr {$y_switch + 2.45}] 5.0 $block_top
pin CS metal4 -5.0 [expr {$block_top - 0.5}] 5.0 $block_top

# Raise VCF at both ends of the cascode row to the rail of MCV
foreach sign {-1 1} {
    set x [expr {$sign * 69.5}]
    rect metal2 [expr {$x - 0.3}] [expr {$y_cascode - 3.1}] [expr {$x + 0.3}] [expr {$y_mos_cap - 5.16}]
    foreach y [list [expr {$y_cascode - 2.88}] [expr {$y_cascode + 2.88}] [expr {$y_mos_cap - 5.38}]] {
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.17}] [expr {$x + 0.13}] [expr {$y + 0.17}]
    }
}

# Wire the VCF capacitor
# Every stripe of MCV is on VSS, so one metal2 plate collects them and
# runs up to the ring. Both ends of every gate are contacted, so the rail
# below is enough.
foreach xc {-62.0 62.0} {
    for {set k 0} {$k <= 10} {incr k} {
        set xs [expr {$xc + ($k - 5) * 12.29}]
        rect metal1 [expr {$xs - 0.13}] [expr {$y_mos_cap - 4.5}] [expr {$xs + 0.13}] [expr {$y_mos_cap + 4.5}]
        rect via1 [expr {$xs - 0.13}] [expr {$y_mos_cap - 4.45}] [expr {$xs + 0.13}] [expr {$y_mos_cap + 4.45}]
    }
}
gate_rail -123.6 123.6 $y_mos_cap 5.0 -1
rect metal2 -123.75 [expr {$y_mos_cap - 4.55}] 123.75 $block_top
rect via1 -123.5 [expr {$block_top - 0.5}] 123.5 [expr {$block_top - 0.1}]

# Connect RVC between VCF and VC
# Its lower head is VCF, next to the right riser, and its upper head (VC)
# climbs to metal3 to pass the n-well ring.
set rvc_low [expr {$y_gate_resistor - 20.73 / 2}]
set rvc_high [expr {$y_gate_resistor + 20.73 / 2 - 2.16}]
head_contact 72.84 $rvc_low
head_contact 76.16 $rvc_high
rect metal1 69.2 [expr {$rvc_low + 0.6}] 72.965 [expr {$rvc_low + 1.2}]
rect via1 69.37 [expr {$rvc_low + 0.65}] 69.63 [expr {$rvc_low + 1.15}]
via_stack 76.16 [expr {$rvc_high + 1.08}] metal3
rect metal3 75.81 209.5 76.51 [expr {$rvc_high + 1.43}]
rect metal3 75.81 209.5 80.35 210.3
via23 80.0 209.9

# Wire the bias nfets
# Sources drop to the tap row. MCB, MBB and MREP are diodes, and the
# source of MREP (SREP) runs left on metal2 to RREP.
lassign [stripe_bands 80.0 $y_nfet 2 0.54 1.15 low] x1 x2
to_tap $x1 $x2 [expr {$y_nfet - 0.2}]
gate_rail $x1 $x2 $y_nfet 1.15 1
gate_rail $x1 $x2 $y_nfet 1.15 -1
lassign [stripe_bands 86.0 $y_nfet 2 0.44 1.25 low] x1 x2
to_tap $x1 $x2 [expr {$y_nfet - 0.2}]
gate_rail $x1 $x2 $y_nfet 1.25 1
gate_rail $x1 $x2 $y_nfet 1.25 -1
lassign [stripe_bands 101.0 $y_nfet 13 0.48 2.215 low] x1 x2
gate_rail $x1 104.85 $y_nfet 2.215 1
gate_rail $x1 104.85 $y_nfet 2.215 -1
rect metal1 104.45 [expr {$y_nfet - 2.815}] 104.85 [expr {$y_nfet + 2.815}]
rect metal2 90.2 202.0 $x1 203.6
lassign [stripe_bands 107.5 $y_nfet 2 0.44 2.0 low] x1 x2
to_tap $x1 $x2 [expr {$y_nfet - 0.2}]
gate_rail $x1 109.0 $y_nfet 2.0 1
gate_rail $x1 $x2 $y_nfet 2.0 -1
rect metal2 104.0 [expr {$y_nfet + 0.2}] $x1 [expr {$y_nfet + 1.95}]
lassign [stripe_bands 112.0 $y_nfet 2 0.44 2.0 low] x1 x2
to_tap $x1 $x2 [expr {$y_nfet - 0.2}]
gate_rail $x1 114.8 $y_nfet 2.0 1
gate_rail $x1 $x2 $y_nfet 2.0 -1

# Connect RREP from SREP to the tap row
rect metal1 90.2 $y_tap 90.8 [expr {$y_nfet - 3.5}]
rect metal2 90.2 202.0 90.8 [expr {$y_nfet + 2.9}]
rect via1 90.37 [expr {$y_nfet + 2.3}] 90.63 [expr {$y_nfet + 2.8}]

# Draw the n-well and its VDD ring
rect nwell 76.9 208.2 117.0 221.8
tap_ring 77.3 208.6 116.6 221.4 0.6 nsd nsc

# Wire the pfets
# Sources take the upper band up to the VDD ring and drains the lower
# band down to their nfets. MP1 to MP4 share one gate rail on PD.
foreach {x stripes pitch half} {80.0 3 0.79 2.5  86.0 3 0.79 2.5  93.0 5 0.79 2.5  101.0 9 0.79 2.5  112.0 2 0.44 1.0} {
    lassign [stripe_bands $x $y_pfet $stripes $pitch $half high] x1 x2
    rect metal2 $x1 [expr {$y_pfet + 0.2}] $x2 221.4
    rect via1 [expr {$x1 + 0.1}] 220.9 [expr {$x2 - 0.1}] 221.3
}
gate_rail 78.9 104.5 $y_pfet 2.5 -1
gate_rail 111.6 114.8 $y_pfet 1.0 -1
gate_rail 111.6 112.4 $y_pfet 1.0 1

# Link each pfet's drain to its nfet, with a via on every gate rail of the same net
foreach {x net} {80.0 VC 86.0 NBIAS 93.0 PD 101.0 VG 112.0 ENB} {
    set y1 [expr {$net eq "PD" ? 206.0 : $y_nfet + 0.2}]
    rect metal2 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] [expr {$y_pfet - 0.5}]
}
foreach {x y} {80.0 205.53 86.0 205.63 101.0 206.595 93.0 212.12} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.17}] [expr {$x + 0.13}] [expr {$y + 0.17}]
}

# Bring PD from the bus up the last PD track
lassign [track_x PD $columns] x1 x2
rect metal3 $x1 [lindex $bus(PD) 1] $x2 206.8
rect via2 [expr {$x1 + 0.15}] 206.05 [expr {$x2 - 0.15}] 206.75
rect metal2 92.7 206.0 $x2 206.8

# Take ENB to the gate of MPD and ENG to both inverter gates
rect via1 108.57 206.21 108.83 206.55
rect metal2 108.4 206.1 112.3 206.65
rect metal2 114.2 [expr {$y_nfet + 2.16}] 114.8 [expr {$y_pfet - 1.16}]
rect via1 114.37 [expr {$y_nfet + 2.21}] 114.63 [expr {$y_nfet + 2.55}]
rect via1 114.37 [expr {$y_pfet - 1.55}] 114.63 [expr {$y_pfet - 1.21}]
rect metal2 114.2 209.6 130.35 210.2
via_stack 130.0 209.9 metal4

# Run NBIAS and VDD out to the right edge
via23 86.0 208.0
rect metal3 85.65 207.6 $ring_x 208.4
pin NBIAS metal3 [expr {$ring_x - 0.5}] 207.6 $ring_x 208.4
via_stack 116.3 215.0 metal3
rect metal3 116.3 214.3 $ring_x 215.7
pin VDD metal3 [expr {$ring_x - 0.5}] 214.3 $ring_x 215.7

# Run VG and ENB over MCV to the top edge
via23 101.0 209.9
rect metal3 100.6 209.55 101.4 224.9
rect metal3 12.0 224.1 101.4 224.9
rect metal3 12.0 224.1 13.0 $block_top
pin VG metal3 12.0 [expr {$block_top - 0.5}] 13.0 $block_top
via23 112.0 209.9
rect metal3 111.6 209.55 112.4 226.2
rect metal3 16.0 225.4 112.4 226.2
rect metal3 16.0 225.4 17.0 $block_top
pin ENB metal3 16.0 [expr {$block_top - 0.5}] 17.0 $block_top

# Run BGT from CT1 up the left dummy column to the switch gate
rect metal4 -131.5 [expr {$y_divider + 9.5}] -128.5 213.7
via_stack -130.0 213.3 metal4
rect metal3 -130.35 212.9 0.35 213.7
via_stack 0 213.3 metal3
rect metal1 -0.35 [expr {$y_switch + 2.66}] 0.35 213.0

# Wire the steering nfet
# Its YS stripes drop on metal2 to the drain band of MCS, and its CT
# stripes rise on metal3 to CT at the top edge. Its gate rails are joined
# at the right end, where BGN arrives on metal2 from the band inverter.
lassign [stripe_bands $x_steering $y_steering 9 0.48 2.5 high] x1 x2
rect metal2 7.0 [expr {$y_cascode + 0.2}] 9.0 [expr {$y_steering - 2.0}]
rect metal3 $x1 [expr {$y_steering + 0.2}] $x2 [expr {$y_steering + 2.45}]
rect via2 [expr {$x1 + 0.05}] [expr {$y_steering + 0.25}] [expr {$x2 - 0.05}] [expr {$y_steering + 2.4}]
rect metal3 7.0 [expr {$y_steering + 2.45}] 9.0 $block_top
pin CT metal3 7.0 [expr {$block_top - 0.5}] 9.0 $block_top
gate_rail 5.6 10.8 $y_steering 2.5 1
gate_rail 5.6 10.8 $y_steering 2.5 -1
rect metal1 10.4 [expr {$y_steering - 3.1}] 10.8 [expr {$y_steering + 3.1}]
rect via1 10.47 [expr {$y_steering - 3.05}] 10.73 [expr {$y_steering - 2.71}]
rect metal2 10.4 [expr {$y_steering - 3.15}] [expr {$x_band_mos_cap - 11.3}] [expr {$y_steering - 2.65}]

# Tie the steering nfet's substrate to VSS through a p-tap at its left,
# which climbs on metal2 to the VSS plate of MCV
foreach layer {psd locali metal1} {
    rect $layer 4.4 [expr {$y_steering - 2.5}] 4.9 [expr {$y_steering + 2.5}]
}
foreach layer {psc mcon} {
    rect $layer 4.565 [expr {$y_steering - 2.335}] 4.735 [expr {$y_steering + 2.335}]
}
rect via1 4.52 [expr {$y_steering - 2.3}] 4.78 [expr {$y_steering + 2.3}]
rect metal2 4.4 [expr {$y_steering - 2.4}] 4.9 [expr {$y_mos_cap - 4.4}]

# Wire the band inverter
# BGT comes from the switch's upper gate rail on metal1 and joins the
# four gate rails at their left end. The drains (stripe 0 of each) meet on
# metal2 as BGN; the nfet's source and a p-tap at its right climb to the
# VSS plate of MCV, and the pfet's source meets VDD, which arrives on metal3 from the n-well ring
# of the bias pfets, at an n-tap on its right.
set x_gates [expr {$x_inverter - 1.1}]
rect metal1 2.9 [expr {$y_switch + 2.66}] [expr {$x_gates + 0.4}] [expr {$y_switch + 3.1}]
rect metal1 $x_gates [expr {$y_switch - 1.6}] [expr {$x_gates + 0.4}] [expr {$y_inverter_n + 2.6}]
lassign [stripe_bands $x_inverter $y_inverter_n 2 0.44 2.0 low] x1 x2
gate_rail $x_gates $x2 $y_inverter_n 2.0 1
gate_rail $x_gates $x2 $y_inverter_n 2.0 -1
rect metal2 $x1 [expr {$y_inverter_n + 0.2}] $x2 [expr {$y_mos_cap - 4.4}]
lassign [stripe_bands $x_inverter $y_inverter_p 2 0.44 1.0 high] x1 x2
gate_rail $x_gates $x2 $y_inverter_p 1.0 1
gate_rail $x_gates $x2 $y_inverter_p 1.0 -1
rect metal2 $x1 [expr {$y_inverter_p + 0.2}] $x2 [expr {$y_inverter_n - 0.2}]
foreach layer {psd locali metal1} {
    rect $layer [expr {$x_inverter + 1.0}] [expr {$y_inverter_n - 2.0}] [expr {$x_inverter + 1.5}] [expr {$y_inverter_n + 2.0}]
}
foreach layer {psc mcon} {
    rect $layer [expr {$x_inverter + 1.165}] [expr {$y_inverter_n - 1.835}] [expr {$x_inverter + 1.335}] [expr {$y_inverter_n + 1.835}]
}
rect via1 [expr {$x_inverter + 1.12}] [expr {$y_inverter_n - 1.8}] [expr {$x_inverter + 1.38}] [expr {$y_inverter_n + 1.8}]
rect metal2 [expr {$x_inverter + 1.0}] [expr {$y_inverter_n - 1.9}] [expr {$x_inverter + 1.5}] [expr {$y_mos_cap - 4.4}]
set x_vdd [expr {$x_inverter + 2.0}]
rect metal2 $x1 [expr {$y_inverter_p - 0.95}] [expr {$x_vdd + 0.35}] [expr {$y_inverter_p - 0.2}]
rect nwell [expr {$x_inverter - 1.4}] [expr {$y_inverter_p - 2.0}] [expr {$x_vdd + 1.2}] [expr {$y_inverter_p + 2.0}]
foreach layer {nsd locali metal1} {
    rect $layer [expr {$x_vdd - 0.5}] [expr {$y_inverter_p - 1.0}] [expr {$x_vdd + 0.5}] [expr {$y_inverter_p + 1.0}]
}
foreach layer {nsc mcon} {
    rect $layer [expr {$x_vdd - 0.085}] [expr {$y_inverter_p - 0.835}] [expr {$x_vdd + 0.085}] [expr {$y_inverter_p + 0.835}]
}
via_stack $x_vdd $y_inverter_p metal3
rect metal3 [expr {$x_vdd - 0.35}] $y_inverter_p [expr {$x_vdd + 0.35}] 221.6
rect metal3 [expr {$x_vdd - 0.35}] 220.8 77.95 221.6
via_stack 77.6 221.1 metal3

# Wire the band capacitor MBC
# Its three stripes (BGT) take one metal2 plate, which BGT reaches from
# the inverter's gate join. Its gate rails (BGN) are joined at the left
# end and meet BGN's metal2 from the inverter.
foreach k {-1 0 1} {
    set xs [expr {$x_band_mos_cap + $k * 10.29}]
    rect metal1 [expr {$xs - 0.13}] [expr {$y_switch - 2.0}] [expr {$xs + 0.13}] [expr {$y_switch + 2.0}]
    rect via1 [expr {$xs - 0.13}] [expr {$y_switch - 1.95}] [expr {$xs + 0.13}] [expr {$y_switch + 1.95}]
}
rect metal2 [expr {$x_band_mos_cap - 10.5}] [expr {$y_switch - 2.05}] [expr {$x_band_mos_cap + 10.5}] [expr {$y_switch + 2.05}]
rect via1 [expr {$x_gates + 0.07}] [expr {$y_switch - 1.3}] [expr {$x_gates + 0.33}] [expr {$y_switch - 0.9}]
rect metal2 $x_gates [expr {$y_switch - 1.5}] [expr {$x_band_mos_cap - 10.5}] [expr {$y_switch - 0.7}]
set x_cap_gates [expr {$x_band_mos_cap - 11.7}]
gate_rail $x_cap_gates [expr {$x_band_mos_cap + 10.5}] $y_switch 2.5 1
gate_rail $x_cap_gates [expr {$x_band_mos_cap + 10.5}] $y_switch 2.5 -1
rect metal1 $x_cap_gates [expr {$y_switch - 3.1}] [expr {$x_cap_gates + 0.4}] [expr {$y_steering - 2.65}]
rect via1 [expr {$x_cap_gates + 0.07}] [expr {$y_steering - 3.05}] [expr {$x_cap_gates + 0.33}] [expr {$y_steering - 2.71}]

# Run ENG from CE up the right dummy column
# The line and the top plate of CE reach the small inverter gates only
# through a metal5 jumper, to keep the metal4 antenna ratio within limits.
rect metal4 128.5 [expr {$y_divider + 7.5}] 131.5 205.0
rect via4 129.41 203.41 130.59 204.59
rect metal5 129.0 203.0 131.0 211.0
rect via4 129.41 209.31 130.59 210.49
rect metal4 129.2 209.1 130.8 210.7

# Connect RF from NB to IREF
# The middle NB track runs on down to the upper terminal, and the middle
# IREF track takes the lower terminal and leaves at the bottom edge.
lassign [track_x NB 0] x1 x2
rect metal3 $x1 -197.0 $x2 [lindex $bus(NB) 0]
rect metal2 2.595 -196.925 5.405 -194.88
rect via1 2.7 -196.85 5.3 -194.95
rect via2 2.7 -196.85 5.3 -194.95
lassign [track_x IREF 0] x1 x2
rect metal1 5.0 -200.32 $x2 -198.275
rect metal2 $x1 -200.32 $x2 -198.275
rect via1 [expr {$x1 + 0.1}] -200.2 [expr {$x2 - 0.1}] -198.4
rect via2 [expr {$x1 + 0.1}] -200.2 [expr {$x2 - 0.1}] -198.4
rect metal3 $x1 $block_bottom $x2 [lindex $bus(IREF) 0]
pin IREF metal3 $x1 $block_bottom $x2 [expr {$block_bottom + 0.5}]

# Wire the dividers on EN (right) and BAND (left)
# Each side runs its middle node from the upper head of the 20 um
# resistor to the upper head of the snake and into the top plate of the
# MIM capacitor, which rises on metal4.
foreach {sign input} {1 EN -1 BAND} {
    set xr [expr {$sign * 70.0}]
    set xs [expr {$sign * 109.11}]
    set xv [expr {$sign * 116.5}]

    # Join the middle node on metal2
    rect metal1 [expr {$xr - 0.2}] [expr {$y_divider + 10.65}] [expr {$xr + 0.2}] [expr {$y_divider + 11.25}]
    rect via1 [expr {$xr - 0.13}] [expr {$y_divider + 10.7}] [expr {$xr + 0.13}] [expr {$y_divider + 11.2}]
    rect metal2 [expr {$xr - 0.3 * $sign}] [expr {$y_divider + 10.6}] [expr {$xv + 0.35 * $sign}] [expr {$y_divider + 11.3}]
    head_contact $xs [expr {$y_divider + 7.84}]
    rect metal1 [expr {$xs - 0.2}] [expr {$y_divider + 8.4}] [expr {$xs + 0.2}] [expr {$y_divider + 9.2}]
    rect via1 [expr {$xs - 0.13}] [expr {$y_divider + 8.5}] [expr {$xs + 0.13}] [expr {$y_divider + 9.1}]
    rect metal2 [expr {$xs - 0.3}] [expr {$y_divider + 8.4}] [expr {$xs + 0.3}] [expr {$y_divider + 11.3}]
    rect metal2 [expr {$xv - 0.35}] [expr {$y_divider + 6.0}] [expr {$xv + 0.35}] [expr {$y_divider + 11.3}]
    via_stack $xv [expr {$y_divider + 6.0}] metal4
    rect metal4 $xv [expr {$y_divider + 5.5}] [expr {$sign * 121.8}] [expr {$y_divider + 6.5}]

    # Bring the input pin up to the 20 um resistor
    rect metal1 [expr {$xr - 0.2}] [expr {$y_divider - 11.55}] [expr {$xr + 0.2}] [expr {$y_divider - 10.45}]
    rect via1 [expr {$xr - 0.13}] [expr {$y_divider - 11.5}] [expr {$xr + 0.13}] [expr {$y_divider - 10.5}]
    rect metal2 [expr {$xr - 0.3}] $block_bottom [expr {$xr + 0.3}] [expr {$y_divider - 10.45}]
    pin $input metal2 [expr {$xr - 0.3}] $block_bottom [expr {$xr + 0.3}] [expr {$block_bottom + 0.5}]

    # Tie the snake's other head to the ring
    set xl [expr {$sign * 80.89}]
    head_contact $xl [expr {$y_divider - 10.0}]
    rect metal1 [expr {$xl - 0.125}] [expr {$block_bottom + 0.6}] [expr {$xl + 0.125}] [expr {$y_divider - 9.9}]

    # Tie the bottom plate to the ring
    set x1 [expr {$sign * 124.0}]
    set x2 [expr {$sign * 136.0}]
    rect metal3 $x1 $block_bottom $x2 [expr {$y_divider - 8.0}]
    rect metal2 $x1 $block_bottom $x2 [expr {$block_bottom + 0.6}]
    rect via1 [expr {$x1 + 0.1 * $sign}] [expr {$block_bottom + 0.1}] [expr {$x2 - 0.1 * $sign}] [expr {$block_bottom + 0.5}]
    rect via2 [expr {$x1 + 0.1 * $sign}] [expr {$block_bottom + 0.1}] [expr {$x2 - 0.1 * $sign}] [expr {$block_bottom + 0.5}]
}

# Draw the substrate ring on VSS around the block
tap_ring -$ring_x $block_bottom $ring_x $block_top 0.6
pin VSS metal1 -$ring_x $block_bottom [expr {0.6 - $ring_x}] [expr {$block_bottom + 0.6}]

finish_block kt_tail
