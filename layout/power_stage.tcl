# DAESP power stage layout

# The two sides mirror about x = 0, the p side at positive x. Each side is a
# column of M1 (bottom, on the substrate) to M4 (top), with the C2 to C4 halves
# at both ends of each gate bus and the gate feed resistors outside.
#
# Each cross-coupled capacitor sits below its own side's input capacitor,
# its bottom plate on that side's gate 1. Its top plate crosses the centre
# line in metal 4 and rises in metal 5 to the other side's node 1. Mirrored
# routes would overlap on the centre line, so the p route runs below the
# capacitors and the n route above them, and the n route taps node 1 higher
# by the same amount, so that both hold the same lengths of each metal.
#
# Width rule: a strap carries at most 1.5 mA per um of met3 or 0.65 mA per um
# of met1 and met2, the kit maintainers' estimated limits. Each device's 40 mA
# peak therefore runs in met3 sheets 31.2 um wide (1.3 mA per um). The finger
# pitch of 0.48 um leaves each finger strap 0.26 um of met1 and met2 for its
# 1.25 mA peak, above that estimate, and no room for more.

drc off
units internal
snap internal
load power_stage -force

# Set the floorplan (um)
set device_x 50.5
set rows {0 22 40 58}
set feeds {vb1 vg2 vg3 vg4}
set bus_y {vb1 90 vg2 92 vg3 94 vg4 96}
set resistor_x {112 109 106 103}
set gate_caps {0 17.46 7.27 3.9}
set input_cap 22.22
set ring_x 116
set cross_cap 6.5
set cross_y -20.5
set route_low -27
set route_high -14
set tap_x 50
set tap_low 4.5
set ring_bottom -31
set ring_top 100

# Set the well sizes around a device (half widths, um)
set pwell_w 16.74
set pwell_h 4.1
set ring_width 2.0
set dnwell_w 18.24
set dnwell_h 5.6

# Convert um to the 5 nm internal grid
proc to_grid {value} {
    return [expr {int(round($value * 200))}]
}

# Paint a rectangle, mirrored by the current side
proc rect {layer x1 y1 x2 y2} {
    global sign
    set a [expr {$sign * $x1}]
    set b [expr {$sign * $x2}]
    box values [to_grid [expr {min($a, $b)}]] [to_grid $y1] [to_grid [expr {max($a, $b)}]] [to_grid $y2]
    paint $layer
}

# Paint a ring of given width centred on a rectangle outline
proc ring {layer cx cy half_w half_h width} {
    set d [expr {$width / 2.0}]
    rect $layer [expr {$cx - $half_w - $d}] [expr {$cy - $half_h - $d}] [expr {$cx + $half_w + $d}] [expr {$cy - $half_h + $d}]
    rect $layer [expr {$cx - $half_w - $d}] [expr {$cy + $half_h - $d}] [expr {$cx + $half_w + $d}] [expr {$cy + $half_h + $d}]
    rect $layer [expr {$cx - $half_w - $d}] [expr {$cy - $half_h - $d}] [expr {$cx - $half_w + $d}] [expr {$cy + $half_h + $d}]
    rect $layer [expr {$cx + $half_w - $d}] [expr {$cy - $half_h - $d}] [expr {$cx + $half_w + $d}] [expr {$cy + $half_h + $d}]
}

# Stack vias from met1 up to a metal over one rectangle
proc stack {x1 y1 x2 y2 top} {
    rect metal1 [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    set vias {via1 via2 via3}
    for {set level 2} {$level <= $top} {incr level} {
        rect metal$level [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
        rect [lindex $vias [expr {$level - 2}]] $x1 $y1 $x2 $y2
    }
}

# Place a generated device with its centre or one edge at x
proc place {device name parameters x y {align centre} {flip 0}} {
    global sign
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$parameters
    select cell $name
    if {$flip} { sideways }
    set b [box values]
    set width [expr {([lindex $b 2] - [lindex $b 0]) * 0.005}]
    set height [expr {([lindex $b 3] - [lindex $b 1]) * 0.005}]
    set centre [expr {$sign * $x}]
    if {$align eq "inner"} { set centre [expr {$sign * ($x + $width / 2.0)}] }
    if {$align eq "outer"} { set centre [expr {$sign * ($x - $width / 2.0)}] }
    move to [format %.3fum [expr {$centre - $width / 2.0}]] [format %.3fum [expr {$y - $height / 2.0}]]
    select clear
    return $width
}

# Label a net on metal, as a port or not
proc name_net {net layer x1 y1 x2 y2 {is_port 1}} {
    rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
    if {$is_port} { port make }
}

foreach side {p n} sign_value {1 -1} {
    set sign $sign_value
    puts "Drawing side $side"

    for {set k 1} {$k <= 4} {incr k} {
        set y [lindex $rows [expr {$k - 1}]]
        set x $device_x

        # Place the device
        place sky130_fd_pr__nfet_01v8 m${k}$side {w 5 l 0.15 nf 64 guard 1} $x $y

        # Strap sources and drains
        for {set i 0} {$i <= 64} {incr i} {
            set strip [expr {$x - 15.36 + 0.48 * $i}]
            if {$i % 2 == 0} { set y1 [expr {$y - 2.4}]; set y2 [expr {$y - 0.3}] } else { set y1 [expr {$y + 0.3}]; set y2 [expr {$y + 2.4}] }
            rect metal1 [expr {$strip - 0.13}] $y1 [expr {$strip + 0.13}] $y2
            rect via1 [expr {$strip - 0.13}] [expr {$y1 + 0.1}] [expr {$strip + 0.13}] [expr {$y2 - 0.1}]
        }
        rect metal2 [expr {$x - 15.6}] [expr {$y - 3.5}] [expr {$x + 15.6}] [expr {$y - 0.3}]
        rect metal2 [expr {$x - 15.6}] [expr {$y + 0.3}] [expr {$x + 15.6}] [expr {$y + 2.45}]
        rect via2 [expr {$x - 15.3}] [expr {$y - 2.2}] [expr {$x + 15.3}] [expr {$y - 0.5}]
        rect via2 [expr {$x - 15.3}] [expr {$y + 0.5}] [expr {$x + 15.3}] [expr {$y + 2.2}]

        # Tie the guard ring to the source
        rect mcon [expr {$x - 15.3}] [expr {$y - 3.37}] [expr {$x + 15.3}] [expr {$y - 3.2}]
        rect metal1 [expr {$x - 15.4}] [expr {$y - 3.46}] [expr {$x + 15.4}] [expr {$y - 3.11}]
        rect via1 [expr {$x - 15.3}] [expr {$y - 3.415}] [expr {$x + 15.3}] [expr {$y - 3.155}]

        # Join the gate buses at both ends
        rect metal1 [expr {$x - 22}] [expr {$y + 2.66}] [expr {$x + 22}] [expr {$y + 2.89}]
        rect metal1 [expr {$x - 22}] [expr {$y - 2.89}] [expr {$x + 22}] [expr {$y - 2.66}]
        set top_metal [expr {$k == 1 ? 3 : 4}]
        foreach end {-1 1} {
            set inner [expr {$x + $end * 20.5}]
            set outer [expr {$x + $end * 22}]
            rect metal1 [expr {min($inner, $outer)}] [expr {$y - 2.89}] [expr {max($inner, $outer)}] [expr {$y + 2.89}]
            stack [expr {min($inner, $outer) + 0.1}] [expr {$y - 0.65}] [expr {max($inner, $outer) - 0.1}] [expr {$y + 0.65}] $top_metal
        }
        name_net gate${k}_$side metal1 [expr {$x - 22}] [expr {$y - 2.0}] [expr {$x - 20.5}] [expr {$y - 1.0}] 0

        # Isolate M2 to M4 in their own wells
        if {$k > 1} {
            rect dnwell [expr {$x - $dnwell_w}] [expr {$y - $dnwell_h}] [expr {$x + $dnwell_w}] [expr {$y + $dnwell_h}]
            set middle_w [expr {$pwell_w + $ring_width / 2.0}]
            set middle_h [expr {$pwell_h + $ring_width / 2.0}]
            ring nwell $x $y $middle_w $middle_h $ring_width
            rect pwell [expr {$x - $pwell_w}] [expr {$y - $pwell_h}] [expr {$x + $pwell_w}] [expr {$y + $pwell_h}]
            ring nsd $x $y $middle_w $middle_h 0.5
            ring nsc $x $y $middle_w $middle_h 0.17
            ring locali $x $y $middle_w $middle_h 0.33

            # Tie the deep n-well ring to the drain
            set tie [expr {$y + $middle_h}]
            rect mcon [expr {$x - 15.3}] [expr {$tie - 0.085}] [expr {$x + 15.3}] [expr {$tie + 0.085}]
            rect metal1 [expr {$x - 15.4}] [expr {$tie - 0.2}] [expr {$x + 15.4}] [expr {$tie + 0.2}]
            rect via1 [expr {$x - 15.3}] [expr {$tie - 0.13}] [expr {$x + 15.3}] [expr {$tie + 0.13}]
            rect metal2 [expr {$x - 15.4}] [expr {$tie - 0.25}] [expr {$x + 15.4}] [expr {$tie + 0.25}]
            rect via2 [expr {$x - 15.3}] [expr {$tie - 0.14}] [expr {$x + 15.3}] [expr {$tie + 0.14}]

            # Report the well sizes for the junction cell
            set pwell_area [expr {4 * $pwell_w * $pwell_h}]
            set pwell_perimeter [expr {4 * ($pwell_w + $pwell_h)}]
            set dnwell_area [expr {4 * $dnwell_w * $dnwell_h}]
            set dnwell_perimeter [expr {4 * ($dnwell_w + $dnwell_h)}]
            puts [format "well M%d%s pwell area_um2=%.1f perimeter_um=%.1f dnwell area_um2=%.1f perimeter_um=%.1f" \
                $k [string toupper $side] $pwell_area $pwell_perimeter $dnwell_area $dnwell_perimeter]
        }

        # Run the drain sheet up to the next source
        set sheet_top [expr {$k < 4 ? [lindex $rows $k] - 0.3 : $y + 8}]
        rect metal3 [expr {$x - 15.6}] [expr {$y + 0.3}] [expr {$x + 15.6}] $sheet_top
        set drain [expr {$k < 4 ? "node${k}_$side" : "out$side"}]
        name_net $drain metal3 [expr {$x - 2}] [expr {$sheet_top - 3}] [expr {$x + 2}] [expr {$sheet_top - 1}]

        # Place the gate capacitor halves
        if {$k == 1} {
            # Couple the input through two halves
            place sky130_fd_pr__cap_mim_m3_1 cin${side}a "w $input_cap l $input_cap" 3 $y inner [expr {$sign > 0}]
            place sky130_fd_pr__cap_mim_m3_1 cin${side}b "w $input_cap l $input_cap" 98 $y outer [expr {$sign < 0}]
            rect metal3 26 [expr {$y - 0.75}] [expr {$x - 20.4}] [expr {$y + 0.75}]
            rect metal3 [expr {$x + 20.4}] [expr {$y - 0.75}] 75 [expr {$y + 0.75}]
            name_net in$side metal4 15 [expr {$y - 0.75}] 86 [expr {$y + 0.75}]
        } else {
            set size [lindex $gate_caps [expr {$k - 1}]]
            set width [place sky130_fd_pr__cap_mim_m3_1 c${k}${side}a "w $size l $size" 3 $y inner [expr {$sign > 0}]]
            rect metal4 [expr {3 + $width / 2.0}] [expr {$y - 0.75}] [expr {$x - 20.4}] [expr {$y + 0.75}]
            rect metal3 0 [expr {$y - 1}] 4 [expr {$y + 1}]
            place sky130_fd_pr__cap_mim_m3_1 c${k}${side}b "w $size l $size" 98 $y outer [expr {$sign < 0}]
            rect metal4 [expr {$x + 20.4}] [expr {$y - 0.75}] [expr {98 - $width / 2.0}] [expr {$y + 0.75}]
            rect metal3 97 [expr {$y - 1}] 101 [expr {$y + 1}]
        }

        # Feed the gate through its resistor
        set rx [lindex $resistor_x [expr {$k - 1}]]
        if {$k == 1} { set length 4.09; set pad 3.04 } else { set length 24; set pad 13.0 }
        place sky130_fd_pr__res_high_po_0p35 r${k}$side "w 0.35 l $length guard 0" $rx [expr {$y + $pad}]
        rect metal1 [expr {$x + 20.5}] [expr {$y - 0.2}] [expr {$rx + 0.2}] [expr {$y + 0.2}]
        set head [expr {$y + 2 * $pad}]
        set feed [lindex $feeds [expr {$k - 1}]]
        set bus [dict get $bus_y $feed]
        rect metal1 [expr {$rx - 0.2}] [expr {$head - 0.75}] [expr {$rx + 0.2}] [expr {$head + 0.75}]
        rect via1 [expr {$rx - 0.13}] [expr {$head - 0.6}] [expr {$rx + 0.13}] [expr {$head + 0.6}]
        rect metal2 [expr {$rx - 0.3}] [expr {$head - 0.7}] [expr {$rx + 0.3}] [expr {$bus + 0.4}]
        rect via2 [expr {$rx - 0.2}] [expr {$bus - 0.3}] [expr {$rx + 0.2}] [expr {$bus + 0.3}]
    }

    # Place the cross-coupled capacitor below the input capacitor
    # Its strap to the input capacitor's bottom plate runs beside the top plate's route, not under it.
    set width [place sky130_fd_pr__cap_mim_m3_1 cross$side "w $cross_cap l $cross_cap" 3 $cross_y inner [expr {$sign > 0}]]
    set centre [expr {3 + $width / 2.0}]
    rect metal3 [expr {$centre + 2}] $cross_y [expr {$centre + 4}] -5
    name_net gate1_$side metal3 [expr {$centre + 2}] -12 [expr {$centre + 4}] -10 0

    # Cross its top plate to the other node 1
    set own_y [expr {$side eq "p" ? $route_low : $route_high}]
    set own_tap [expr {$tap_low + $own_y - $route_low}]
    rect metal4 [expr {$centre - 0.8}] [expr {min($cross_y, $own_y) - 0.8}] [expr {$centre + 0.8}] [expr {max($cross_y, $own_y) + 0.8}]
    rect metal4 [expr {-$tap_x - 0.8}] [expr {$own_y - 0.8}] [expr {$centre + 0.8}] [expr {$own_y + 0.8}]
    rect metal5 [expr {-$tap_x - 0.8}] [expr {$own_y - 0.8}] [expr {-$tap_x + 0.8}] [expr {$own_tap + 0.8}]
    rect via4 [expr {-$tap_x - 0.6}] [expr {$own_y - 0.6}] [expr {-$tap_x + 0.6}] [expr {$own_y + 0.6}]
    rect via4 [expr {-$tap_x - 0.6}] [expr {$own_tap - 0.6}] [expr {-$tap_x + 0.6}] [expr {$own_tap + 0.6}]
    rect metal4 [expr {-$tap_x - 0.8}] [expr {$own_tap - 0.8}] [expr {-$tap_x + 0.8}] [expr {$own_tap + 0.8}]
    rect via3 [expr {-$tap_x - 0.5}] [expr {$own_tap - 0.5}] [expr {-$tap_x + 0.5}] [expr {$own_tap + 0.5}]

    # Return the M1 source and the capacitor spines to the ring
    set bottom [expr {$ring_bottom - 0.5}]
    rect metal3 [expr {$device_x - 15.6}] $bottom [expr {$device_x + 15.6}] -0.3
    rect metal3 0 $bottom 1.5 63
    rect metal3 99.5 $bottom 101 63
    stack [expr {$device_x - 15.3}] [expr {$ring_bottom - 0.3}] [expr {$device_x + 15.3}] [expr {$ring_bottom + 0.3}] 3
    stack 0.2 [expr {$ring_bottom - 0.3}] 1.3 [expr {$ring_bottom + 0.3}] 3
    stack 99.7 [expr {$ring_bottom - 0.3}] 100.8 [expr {$ring_bottom + 0.3}] 3
}

# Run the bias buses across both sides
set sign 1
dict for {net y} $bus_y {
    name_net $net metal3 -113 [expr {$y - 0.5}] 113 [expr {$y + 0.5}]
}

# Surround the core with the substrate ring
puts "Drawing the substrate ring"
set middle_y [expr {($ring_top + $ring_bottom) / 2.0}]
set half_h [expr {($ring_top - $ring_bottom) / 2.0}]
ring psd 0 $middle_y $ring_x $half_h 0.6
ring psc 0 $middle_y $ring_x $half_h 0.17
ring locali 0 $middle_y $ring_x $half_h 0.4
ring mcon 0 $middle_y $ring_x $half_h 0.17
ring metal1 0 $middle_y $ring_x $half_h 1.0

# Join both M1 sources in one vss bar
name_net vss metal3 [expr {-$device_x - 15.6}] [expr {$ring_bottom - 0.5}] [expr {$device_x + 15.6}] [expr {$ring_bottom + 2}]

# Write the GDS
puts "Writing power_stage.gds"
select top cell
gds write power_stage.gds
quit -noprompt
