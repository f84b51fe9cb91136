# DAESP driver layout

# The two halves mirror about x = 0, the p side at positive x. Each half has
# its four input capacitors at the bottom, the two gate feeds and the device
# above them, and the drain strip and shunt at the top. The vbd decoupling
# runs along the bottom under both halves.
#
# Each neutralization capacitor sits beside its own gate, and its top plate
# crosses the centre line in metal 4 to the other side's drain. Mirrored
# routes would overlap on the centre line, so the p route runs at y1 and the
# n route at y2, with the same lengths. The p route bridges the n route in
# metal 5, and the n route carries the same bridge where it crosses nothing,
# so that both routes hold the same metals.

drc off
units internal
snap internal
load driver -force

# Set the floorplan (um)
set device_x 20
set device_y 68
set feed_length 2.3
set head_high [expr {$device_y - 7.56}]
set head_low [expr {$head_high - 2.045}]
set feed_y [expr {$head_high - $feed_length / 2.0 - 2.02}]
set feed_dx 3.9
set shunt_x 27
set shunt_length 40
set shunt_y [expr {$device_y + 3.6 + $shunt_length / 2.0}]
set coupling_size 22.44
set coupling_x {16.3 41.6}
set coupling_y {12.42 36.26}
set decouple_size 30
set decouple_x {16.9 49.76}
set decouple_y -20
set neutral_size 3.41
set neutral_x 7
set neutral_y [expr {$device_y + 10}]
set route_y1 [expr {$neutral_y + 6}]
set route_y2 [expr {$route_y1 + 4}]
set route_width 1.0
set vbd_y [expr {$feed_y - $feed_length / 2.0 - 1.0}]
set vdd_y [expr {$shunt_y + $shunt_length / 2.0 + 1.0}]
set ring_x 70
set ring_bottom -39
set ring_top [expr {$vdd_y + 4}]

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

# Stack vias between two metals over one rectangle
proc stack {x1 y1 x2 y2 bottom top} {
    set vias {{} via1 via2 via3 via4}
    for {set level $bottom} {$level <= $top} {incr level} {
        rect metal$level [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
        if {$level > $bottom} {
            rect [lindex $vias [expr {$level - 1}]] $x1 $y1 $x2 $y2
        }
    }
}

# Place a generated device with its centre at x, y
# A MIM cell's plate sits 0.73 um off the cell's centre, away from its
# bottom plate contact, so MIM cells are placed by the centre of the plate.
proc place {device name parameters x y {flip 0} {offset 0}} {
    global sign
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$parameters
    select cell $name
    if {$flip} { sideways }
    set b [box values]
    set width [expr {([lindex $b 2] - [lindex $b 0]) * 0.005}]
    set height [expr {([lindex $b 3] - [lindex $b 1]) * 0.005}]
    set shift [expr {$flip ? -$offset : $offset}]
    set centre [expr {$sign * $x + $shift}]
    move to [format %.3fum [expr {$centre - $width / 2.0}]] [format %.3fum [expr {$y - $height / 2.0}]]
    select clear
}

# Place a MIM capacitor by its plate, bottom plate contact outward
proc capacitor {name size x y {inward 0}} {
    global sign
    set outward [expr {$inward ? -$sign : $sign}]
    place sky130_fd_pr__cap_mim_m3_1 $name "w $size l $size" $x $y [expr {$outward < 0}] 0.73
}

# Label a net on metal, as a port or not
proc name_net {net layer x1 y1 x2 y2 {is_port 1}} {
    rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
    if {$is_port} { port make }
}

# Bridge a metal 4 route in metal 5
proc bridge {x y} {
    rect via4 [expr {$x - 3.0}] [expr {$y - 0.8}] [expr {$x - 1.4}] [expr {$y + 0.8}]
    rect via4 [expr {$x + 1.4}] [expr {$y - 0.8}] [expr {$x + 3.0}] [expr {$y + 0.8}]
    rect metal5 [expr {$x - 3.0}] [expr {$y - 0.8}] [expr {$x + 3.0}] [expr {$y + 0.8}]
}

foreach side {p n} sign_value {1 -1} {
    set sign $sign_value
    puts "Drawing side $side"
    set x $device_x
    set y $device_y

    # Place the device
    place sky130_fd_pr__nfet_g5v0d10v5 device_$side {w 10 l 0.5 nf 8 guard 1} $x $y

    # Strap sources below and drains above the middle
    for {set i 0} {$i <= 8} {incr i} {
        set strip [expr {$x - 3.16 + 0.79 * $i}]
        if {$i % 2 == 0} { set y1 [expr {$y - 4.7}]; set y2 [expr {$y - 0.5}] } else { set y1 [expr {$y + 0.5}]; set y2 [expr {$y + 4.7}] }
        rect via1 [expr {$strip - 0.13}] $y1 [expr {$strip + 0.13}] $y2
    }
    rect metal2 [expr {$x - 3.4}] [expr {$y - 4.9}] [expr {$x + 4.2}] [expr {$y - 0.3}]
    rect metal2 [expr {$x - 3.4}] [expr {$y + 0.3}] [expr {$x + 3.4}] [expr {$y + 4.9}]

    # Tie the guard ring to the source and to the outer ring
    rect mcon [expr {$x + 3.745}] [expr {$y - 4.5}] [expr {$x + 3.915}] [expr {$y - 0.7}]
    rect metal1 [expr {$x + 3.6}] [expr {$y - 4.6}] [expr {$x + 4.1}] [expr {$y - 0.6}]
    rect via1 [expr {$x + 3.7}] [expr {$y - 4.5}] [expr {$x + 3.96}] [expr {$y - 0.7}]
    rect metal1 [expr {$x + 3.6}] [expr {$y - 4.6}] [expr {$ring_x + 0.5}] [expr {$y - 2.6}]

    # Join the gate contacts at both ends
    rect metal1 [expr {$x - 3.0}] [expr {$y + 5.16}] [expr {$x + 3.0}] [expr {$y + 5.39}]
    rect metal1 [expr {$x - 3.0}] [expr {$y - 5.39}] [expr {$x + 3.0}] [expr {$y - 5.16}]

    # Feed the gate from vbd through two halves
    foreach dx [list [expr {-$feed_dx}] $feed_dx] index {1 2} {
        place sky130_fd_pr__res_high_po_5p73 feed_${side}$index "w 5.73 l $feed_length guard 0" [expr {$x + $dx}] $feed_y
    }
    rect metal1 [expr {$x - $feed_dx - 2.85}] $head_low [expr {$x + $feed_dx + 2.85}] $head_high
    rect metal1 [expr {$x - 1.0}] $head_high [expr {$x + 1.0}] [expr {$y - 5.16}]

    # Drop the gate to the input capacitors' bottom plates
    stack [expr {$x - $feed_dx - 2.6}] [expr {$head_low + 0.2}] [expr {$x + $feed_dx + 2.6}] [expr {$head_high - 0.2}] 1 3
    set upper_row [lindex $coupling_y 1]
    rect metal3 [expr {$x - $feed_dx - 2.7}] [expr {$upper_row + 10}] [expr {$x + $feed_dx + 2.7}] $head_high

    # Bring vbd to the other heads
    foreach dx [list [expr {-$feed_dx}] $feed_dx] {
        rect via1 [expr {$x + $dx - 2.6}] [expr {$vbd_y - 0.8}] [expr {$x + $dx + 2.6}] [expr {$vbd_y + 0.8}]
    }
    rect metal2 0 [expr {$vbd_y - 0.8}] [expr {$x + $feed_dx + 2.85}] [expr {$vbd_y + 0.8}]

    # Place the input capacitors
    set index 1
    foreach cy $coupling_y {
        foreach cx $coupling_x inward {1 0} {
            capacitor couple_${side}$index $coupling_size $cx $cy $inward
            incr index
        }
    }

    # Join their bottom plates in metal 3 and their top plates in metal 4
    set left [expr {[lindex $coupling_x 0] - $coupling_size / 2.0 - 1.86}]
    set right [expr {[lindex $coupling_x 1] + $coupling_size / 2.0 + 1.86}]
    set low [expr {[lindex $coupling_y 0] - $coupling_size / 2.0 - 0.2}]
    set high [expr {[lindex $coupling_y 1] + $coupling_size / 2.0 + 0.2}]
    rect metal3 $left $low $right $high
    set plate_gap_left [expr {[lindex $coupling_x 0] + $coupling_size / 2.0 - 0.5}]
    set plate_gap_right [expr {[lindex $coupling_x 1] - $coupling_size / 2.0 + 0.5}]
    foreach cy $coupling_y {
        rect metal4 $plate_gap_left [expr {$cy - 1.0}] $plate_gap_right [expr {$cy + 1.0}]
    }
    set middle [expr {([lindex $coupling_x 0] + [lindex $coupling_x 1]) / 2.0}]
    foreach cx $coupling_x {
        rect metal4 [expr {$cx - 1.0}] [expr {[lindex $coupling_y 0] + $coupling_size / 2.0 - 0.5}] [expr {$cx + 1.0}] [expr {[lindex $coupling_y 1] - $coupling_size / 2.0 + 0.5}]
    }
    name_net in$side metal4 [expr {$middle - 1.0}] [expr {[lindex $coupling_y 0] - 1.0}] [expr {$middle + 1.0}] [expr {[lindex $coupling_y 1] + 1.0}]

    # Place the vbd decoupling
    set index [expr {$side eq "p" ? 1 : 3}]
    foreach cx $decouple_x inward {1 0} {
        capacitor decouple_$index $decouple_size $cx $decouple_y $inward
        incr index
    }
    set half [expr {$decouple_size / 2.0}]
    rect metal3 0 [expr {$decouple_y - $half - 0.2}] [expr {[lindex $decouple_x 1] + $half + 1.86}] [expr {$decouple_y + $half + 0.2}]
    foreach cx $decouple_x {
        rect metal4 [expr {$cx - 1.0}] [expr {$decouple_y + $half - 0.5}] [expr {$cx + 1.0}] [expr {$decouple_y + $half + 2.5}]
    }
    rect metal4 0 [expr {$decouple_y + $half + 1.5}] [expr {[lindex $decouple_x 1] + 1.0}] [expr {$decouple_y + $half + 2.5}]
    foreach cx $decouple_x {
        stack [expr {$cx - 6}] [expr {$ring_bottom - 0.3}] [expr {$cx + 6}] [expr {$ring_bottom + 0.3}] 1 3
        rect metal3 [expr {$cx - 6.1}] [expr {$ring_bottom - 0.4}] [expr {$cx + 6.1}] [expr {$decouple_y - $half}]
    }

    # Take the drain up to the crossing
    set strip_top [expr {$route_y2 + 2}]
    rect via2 [expr {$x - 3.2}] [expr {$y + 0.5}] [expr {$x + 3.2}] [expr {$y + 4.7}]
    rect metal3 [expr {$x - 3.3}] [expr {$y + 0.4}] [expr {$x + 3.3}] $strip_top
    name_net out$side metal3 [expr {$x - 2}] [expr {$strip_top - 1.5}] [expr {$x + 2}] [expr {$strip_top - 0.5}]

    # Return the drain to vdd through the shunt
    place sky130_fd_pr__res_high_po_1p41 shunt_$side "w 1.41 l $shunt_length guard 0" $shunt_x $shunt_y
    rect metal2 [expr {$x + 3.4}] [expr {$y + 0.3}] [expr {$shunt_x + 0.8}] [expr {$y + 4.9}]
    set head [expr {$shunt_length / 2.0}]
    rect via1 [expr {$shunt_x - 0.5}] [expr {$shunt_y - $head - 1.9}] [expr {$shunt_x + 0.5}] [expr {$shunt_y - $head - 0.1}]
    rect via1 [expr {$shunt_x - 0.5}] [expr {$shunt_y + $head + 0.1}] [expr {$shunt_x + 0.5}] [expr {$shunt_y + $head + 1.9}]

    # Place the neutralization capacitor beside the gate
    capacitor neutral_$side $neutral_size $neutral_x $neutral_y
    set plate_half [expr {$neutral_size / 2.0}]
    rect metal3 [expr {$neutral_x - 1.5}] [expr {$head_low}] [expr {$neutral_x + 1.5}] [expr {$neutral_y - $plate_half}]
    rect metal3 [expr {$neutral_x - 1.5}] $head_low [expr {$x - $feed_dx - 2.7}] $head_high

    # Cross its top plate to the other drain
    set half_route [expr {$route_width / 2.0}]
    set own_y [expr {$side eq "p" ? $route_y1 : $route_y2}]
    rect metal4 [expr {$neutral_x - $half_route}] [expr {$neutral_y}] [expr {$neutral_x + $half_route}] [expr {$own_y + $half_route}]
    rect metal4 [expr {-$x - $half_route}] [expr {$own_y - $half_route}] [expr {$neutral_x + $half_route}] [expr {$own_y + $half_route}]
    rect metal4 [expr {-$x - $half_route}] [expr {$own_y - $half_route}] [expr {-$x + $half_route}] [expr {$route_y2 + $half_route}]
    rect via3 [expr {-$x - 0.5}] [expr {$route_y2 - 0.5}] [expr {-$x + 0.5}] [expr {$route_y2 + 0.5}]
}

# Bridge each route once
# The p route crosses the n route's rise at -neutral_x, and the n route
# carries the same bridge at +neutral_x.
set sign 1
bridge [expr {-$neutral_x}] $route_y1
bridge $neutral_x $route_y2
box values [to_grid [expr {-$neutral_x - 1.4}]] [to_grid [expr {$route_y1 - 0.5}]] [to_grid [expr {-$neutral_x + 1.4}]] [to_grid [expr {$route_y1 + 0.5}]]
erase metal4
box values [to_grid [expr {$neutral_x - 1.4}]] [to_grid [expr {$route_y2 - 0.5}]] [to_grid [expr {$neutral_x + 1.4}]] [to_grid [expr {$route_y2 + 0.5}]]
erase metal4
rect metal4 [expr {-$neutral_x - $route_width / 2.0}] [expr {$neutral_y}] [expr {-$neutral_x + $route_width / 2.0}] [expr {$route_y2 + $route_width / 2.0}]

# Run vbd up the centre line
set top_plates [expr {$decouple_y + $decouple_size / 2.0 + 2.5}]
rect metal4 -1.0 [expr {$top_plates - 1.0}] 1.0 [expr {$vbd_y + 0.8}]
stack -0.6 [expr {$vbd_y - 0.6}] 0.6 [expr {$vbd_y + 0.6}] 2 4
name_net vbd metal4 -1.0 10 1.0 12

# Run vdd across the shunt heads
name_net vdd metal2 [expr {-$shunt_x - 0.8}] [expr {$vdd_y - 0.8}] [expr {$shunt_x + 0.8}] [expr {$vdd_y + 0.8}]

# Name the gates for the extraction
foreach side {p n} sign_value {1 -1} {
    set sign $sign_value
    name_net gate_$side metal3 [expr {$neutral_x - 1.5}] [expr {$head_low + 0.1}] [expr {$neutral_x + 1.5}] [expr {$head_high - 0.1}] 0
}

# Surround the block with the substrate ring
puts "Drawing the substrate ring"
set sign 1
set middle_y [expr {($ring_top + $ring_bottom) / 2.0}]
set half_h [expr {($ring_top - $ring_bottom) / 2.0}]
ring psd 0 $middle_y $ring_x $half_h 0.6
ring psc 0 $middle_y $ring_x $half_h 0.17
ring locali 0 $middle_y $ring_x $half_h 0.4
ring mcon 0 $middle_y $ring_x $half_h 0.17
ring metal1 0 $middle_y $ring_x $half_h 1.0
name_net vss metal1 -20 [expr {$ring_bottom - 0.5}] 20 [expr {$ring_bottom + 0.5}]

# Write the GDS
puts "Writing driver.gds"
select top cell
gds write driver.gds
quit -noprompt
