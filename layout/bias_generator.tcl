# DAESP bias generator layout

# Every transistor is drawn as a row of generated units. A row takes its
# source and drain nets down to metal2 tracks below it and its gate nets up to
# tracks above it, and every track runs left to its net's metal3 spine in the
# channel at x = 0 to 26. The resistors and capacitors sit right of the
# replica and the thick row and reach the spines in metal4 stubs over the
# rows. Matched rows are mirror images about their centre, so each device's
# units share one centroid, with a dummy at each end.

drc off
units internal
snap internal
load bias_generator -force

# Set the channel, one spine a net, 1 um apart
set spine_nets {vss vdd range power_on replica_drain vbd stack_mirror_gate stack_cascode_gate
    driver_mirror_gate driver_cascode_gate iref reference_gate stack_leg driver_leg stack_switch
    driver_switch vb1 vg2 replica_source stack_sense driver_sense stack_diode_middle
    stack_out_middle driver_diode_middle driver_out_middle}
set spine_x {}
set index 0
foreach net $spine_nets {
    dict set spine_x $net [expr {1.0 + $index}]
    incr index
}
set spine_span {}
set row_x 28.0
set ring_right 123.0

# Convert um to the 5 nm internal grid
proc to_grid {value} {
    return [expr {int(round($value * 200))}]
}

# Round a length to the grid
proc snap_um {value} {
    return [expr {round($value * 200) / 200.0}]
}

# Paint a rectangle
proc rect {layer x1 y1 x2 y2} {
    box values [to_grid [expr {min($x1, $x2)}]] [to_grid [expr {min($y1, $y2)}]] \
        [to_grid [expr {max($x1, $x2)}]] [to_grid [expr {max($y1, $y2)}]]
    paint $layer
}

# Paint a ring of given width centred on a rectangle outline
proc ring {layer x1 y1 x2 y2 width} {
    set d [expr {$width / 2.0}]
    rect $layer [expr {$x1 - $d}] [expr {$y1 - $d}] [expr {$x2 + $d}] [expr {$y1 + $d}]
    rect $layer [expr {$x1 - $d}] [expr {$y2 - $d}] [expr {$x2 + $d}] [expr {$y2 + $d}]
    rect $layer [expr {$x1 - $d}] [expr {$y1 - $d}] [expr {$x1 + $d}] [expr {$y2 + $d}]
    rect $layer [expr {$x2 - $d}] [expr {$y1 - $d}] [expr {$x2 + $d}] [expr {$y2 + $d}]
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

# Place a generated device with its lower left corner at x, y
proc place {device name parameters x y {flip 0}} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$parameters
    select cell $name
    if {$flip} { sideways }
    set b [box values]
    move to [format %.3fum [snap_um $x]] [format %.3fum [snap_um $y]]
    select clear
    return [list [expr {([lindex $b 2] - [lindex $b 0]) * 0.005}] [expr {([lindex $b 3] - [lindex $b 1]) * 0.005}]]
}

# Run a metal2 track from its net's spine to x_end
proc track {net y x_end} {
    global spine_x spine_span
    set sx [dict get $spine_x $net]
    rect metal2 [expr {$sx - 0.25}] [expr {$y - 0.15}] $x_end [expr {$y + 0.15}]
    rect metal2 [expr {$sx - 0.25}] [expr {$y - 0.25}] [expr {$sx + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$sx - 0.2}] [expr {$y - 0.2}] [expr {$sx + 0.2}] [expr {$y + 0.2}]
    dict lappend spine_span $net $y
}

# Run a metal4 stub from x to its net's spine
proc stub {net x y} {
    global spine_x spine_span
    set sx [dict get $spine_x $net]
    rect metal4 $x [expr {$y - 0.25}] [expr {$sx - 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$sx - 0.2}] [expr {$y - 0.2}] [expr {$sx + 0.2}] [expr {$y + 0.2}]
    dict lappend spine_span $net $y
}

# Drop from metal1 at x to a track's via1
proc drop {x top y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] $top
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Label a net on metal, as a port or not
proc name_net {net layer x1 y1 x2 y2 {is_port 1}} {
    rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
    if {$is_port} { port make }
}

# Draw a row of single-finger units above a bottom edge
# Each unit is {w l gate left right}, and gap is the space between units.
# Source and drain tracks run along the bottom and gate tracks above the
# tallest unit, in the order given. Returns the row's top and right end.
proc unit_row {name device units x bottom gap gate_nets drain_nets} {
    set y [expr {$bottom + 0.65 + 0.6 * ([llength $drain_nets] - 1)}]
    set in_well [string match pfet* $device]
    set inset [expr {$in_well ? 0.325 : 0.145}]
    set foot [expr {$in_well ? 0.31 : 0.13}]
    set pad [expr {$in_well ? 0.205 : 0.16}]
    set tallest 0
    foreach unit $units { set tallest [expr {max($tallest, [lindex $unit 0])}] }
    set gate_y {}
    set index 0
    foreach net $gate_nets {
        dict set gate_y $net [expr {$y + $foot + $tallest + $pad + 0.8 + 0.6 * $index}]
        incr index
    }
    set drain_y {}
    set index 0
    foreach net $drain_nets {
        dict set drain_y $net [expr {$y - 0.5 - 0.6 * ([llength $drain_nets] - 1 - $index)}]
        incr index
    }

    # Place the units and join their terminals
    set k 0
    foreach unit $units {
        lassign $unit w l gate left right
        lassign [place sky130_fd_pr__$device ${name}$k "w $w l $l nf 1 guard 0 botc 0" $x $y] width height
        set top [expr {$y + $foot + 0.2}]
        drop [expr {$x + $inset}] $top [dict get $drain_y $left]
        drop [expr {$x + $width - $inset}] $top [dict get $drain_y $right]
        set centre [expr {$x + $width / 2.0}]
        set gy [dict get $gate_y $gate]
        rect metal1 [expr {$centre - 0.13}] [expr {$y + $foot + $w + $pad + 0.02}] [expr {$centre + 0.13}] [expr {$gy + 0.2}]
        rect via1 [expr {$centre - 0.13}] [expr {$gy - 0.13}] [expr {$centre + 0.13}] [expr {$gy + 0.13}]
        set x [snap_um [expr {$x + $width + $gap}]]
        incr k
    }

    # Run the tracks
    set end [expr {$x - $gap + 0.5}]
    dict for {net ty} $gate_y { track $net $ty $end }
    dict for {net ty} $drain_y { track $net $ty $end }
    return [list [expr {[lindex [dict values $gate_y] end] + 0.5}] $end]
}

# Spell half a row from one letter a unit
proc spelled {pattern units} {
    set half {}
    foreach letter [split $pattern ""] { lappend half [dict get $units $letter] }
    return $half
}

# Mirror half a row about its centre
# Each unit of the left half is {w l gate left right}. The right half takes
# the units in reverse order with source and drain swapped, so every device
# has its centroid at the row's centre.
proc mirrored {half} {
    set right {}
    foreach unit [lreverse $half] {
        lassign $unit w l gate left right_net
        lappend right [list $w $l $gate $right_net $left]
    }
    return [concat $half $right]
}


# Tie a tap ring to a track where the track crosses it
proc tie {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Run a substrate tap strip from x1 to the ring at x2
proc tap_strip {x1 x2 y} {
    rect psubdiff $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect psubdiffcont [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect locali $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# Draw the clamp in an n-well of its own on vb1
puts "Drawing the vb1 clamp"
set bottom 2.0
set units {{5 0.35 replica_source vb1 vss} {5 0.35 replica_source vss vb1}
    {5 0.35 replica_source vb1 vss} {5 0.35 replica_source vss vb1}}
lassign [unit_row clamp pfet_01v8_lvt $units $row_x [expr {$bottom + 1.0}] 0 {replica_source} {vss vb1}] top clamp_end
set well_left [expr {$row_x - 1.0}]
set well_right [expr {$clamp_end + 0.5}]
rect nwell [expr {$well_left - 0.6}] [expr {$bottom - 0.6}] [expr {$well_right + 0.6}] [expr {$top + 0.6}]
ring nsubdiff $well_left $bottom $well_right $top 0.5
ring nsubdiffcont $well_left $bottom $well_right $top 0.17
ring locali $well_left $bottom $well_right $top 0.33

# Tie the ring to vb1 where the clamp's vb1 track crosses it
tie $well_left [lindex [dict get $spine_span vb1] end]
set clamp_top [expr {$top + 0.6}]

# Draw the replica of M1 and M2
# The M2 replica's four fingers sit in their own p-well and deep n-well, as
# M2 does in the stage, with one two-finger half of the M1 replica on each
# side and a dummy finger outside each half. Their gate pads alternate top and
# bottom, so sources and drains leave on metal2 bars and metal3 drops.
puts "Drawing the replica"
set bottom [expr {$clamp_top + 5.5}]
set replica_y {}
set index 0
foreach net {vss stack_sense replica_source replica_drain} {
    dict set replica_y $net [expr {$bottom + 0.15 + 0.6 * $index}]
    incr index
}
set diff_y [expr {[dict get $replica_y replica_drain] + 4.3}]
set gate_y {}
set index 0
foreach net {vb1 vg2 vss} {
    dict set gate_y $net [expr {$diff_y + 9.2 + 0.6 * $index}]
    incr index
}

# Strap the fingers of one multi-finger device
# Sources take the even strips and drains the odd ones, from the first strip
# at x0. Returns the x of the source and drain drops.
proc strap_fingers {x0 nf source drain gate source_bottom} {
    global diff_y replica_y gate_y
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {$x0 + 0.48 * $i}]
        if {$i % 2 == 0} { set y1 [expr {$diff_y + 0.3}]; set y2 [expr {$diff_y + 2.2}] } else { set y1 [expr {$diff_y + 2.8}]; set y2 [expr {$diff_y + 4.7}] }
        rect metal1 [expr {$sx - 0.13}] $y1 [expr {$sx + 0.13}] $y2
        rect via1 [expr {$sx - 0.13}] [expr {$y1 + 0.1}] [expr {$sx + 0.13}] [expr {$y2 - 0.1}]
    }
    set last [expr {$x0 + 0.48 * $nf}]
    rect metal2 [expr {$x0 - 0.8}] $source_bottom [expr {$last + 0.8}] [expr {$diff_y + 2.3}]
    rect metal2 [expr {$x0 - 0.8}] [expr {$diff_y + 2.7}] [expr {$last + 0.8}] [expr {$diff_y + 4.8}]

    # Join the gate pads above and below the fingers
    set bus_low [expr {$diff_y - 0.39}]
    set bus_high [expr {$diff_y + 5.16}]
    rect metal1 [expr {$x0 - 0.6}] $bus_low [expr {$last - 0.1}] [expr {$bus_low + 0.23}]
    rect metal1 [expr {$x0 - 0.6}] $bus_high [expr {$last - 0.1}] [expr {$bus_high + 0.23}]
    rect metal1 [expr {$x0 - 0.6}] $bus_low [expr {$x0 - 0.34}] [expr {$bus_high + 0.23}]
    set gx [expr {$x0 + 0.24 * $nf}]
    set gy [dict get $gate_y $gate]
    rect metal1 [expr {$gx - 0.13}] $bus_high [expr {$gx + 0.13}] [expr {$gy + 0.2}]
    rect via1 [expr {$gx - 0.13}] [expr {$gy - 0.13}] [expr {$gx + 0.13}] [expr {$gy + 0.13}]

    # Drop the source and drain bars to their tracks
    set sx [expr {$x0 - 0.45}]
    set dx [expr {$last + 0.45}]
    foreach {x net bar} [list $sx $source [expr {$diff_y + 1.2}] $dx $drain [expr {$diff_y + 3.7}]] {
        set ty [dict get $replica_y $net]
        rect metal3 [expr {$x - 0.25}] [expr {$ty - 0.25}] [expr {$x + 0.25}] [expr {$bar + 0.25}]
        rect via2 [expr {$x - 0.2}] [expr {$bar - 0.2}] [expr {$x + 0.2}] [expr {$bar + 0.2}]
        rect metal2 [expr {$x - 0.25}] [expr {$ty - 0.25}] [expr {$x + 0.25}] [expr {$ty + 0.25}]
        rect via2 [expr {$x - 0.2}] [expr {$ty - 0.2}] [expr {$x + 0.2}] [expr {$ty + 0.2}]
    }
    return [list $sx $dx]
}

# Place a dummy finger with every terminal on vss
proc dummy {name x} {
    global diff_y replica_y gate_y
    place sky130_fd_pr__nfet_01v8 $name "w 5 l 0.15 nf 1 guard 0 botc 0" $x [expr {$diff_y - 0.13}]
    drop [expr {$x + 0.145}] [expr {$diff_y + 0.2}] [dict get $replica_y vss]
    drop [expr {$x + 0.585}] [expr {$diff_y + 0.2}] [dict get $replica_y vss]
    set gy [dict get $gate_y vss]
    rect metal1 [expr {$x + 0.235}] [expr {$diff_y + 5.18}] [expr {$x + 0.495}] [expr {$gy + 0.2}]
    rect via1 [expr {$x + 0.235}] [expr {$gy - 0.13}] [expr {$x + 0.495}] [expr {$gy + 0.13}]
}

# Place the left half of the M1 replica
set x $row_x
dummy replica_dummy_left $x
set x [expr {$x + 2.1}]
place sky130_fd_pr__nfet_01v8 replica_m1_left "w 5 l 0.15 nf 2 guard 0" $x [expr {$diff_y - 0.44}]
strap_fingers [expr {$x + 0.145}] 2 stack_sense replica_source vb1 [expr {$diff_y + 0.2}]

# Place the M2 replica in its wells
set pwell_left [expr {$x + 1.25 + 1.6 + 2.0}]
set m2_x [expr {$pwell_left + 0.5}]
set m2_y [expr {$diff_y - 1.05}]
place sky130_fd_pr__nfet_01v8 replica_m2 "w 5 l 0.15 nf 4 guard 1" $m2_x $m2_y
set pwell_right [expr {$m2_x + 3.59 + 0.5}]
set pwell_bottom [expr {$m2_y - 0.5}]
set pwell_top [expr {$m2_y + 7.1 + 0.5}]
lassign [strap_fingers [expr {$m2_x + 0.835}] 4 replica_source replica_drain vg2 [expr {$m2_y + 0.13}]] source_x drain_x
rect dnwell [expr {$pwell_left - 1.5}] [expr {$pwell_bottom - 1.5}] [expr {$pwell_right + 1.5}] [expr {$pwell_top + 1.5}]
ring nwell [expr {$pwell_left - 1.0}] [expr {$pwell_bottom - 1.0}] [expr {$pwell_right + 1.0}] [expr {$pwell_top + 1.0}] 2.0
rect pwell $pwell_left $pwell_bottom $pwell_right $pwell_top
ring nsubdiff [expr {$pwell_left - 1.0}] [expr {$pwell_bottom - 1.0}] [expr {$pwell_right + 1.0}] [expr {$pwell_top + 1.0}] 0.5
ring nsubdiffcont [expr {$pwell_left - 1.0}] [expr {$pwell_bottom - 1.0}] [expr {$pwell_right + 1.0}] [expr {$pwell_top + 1.0}] 0.17
ring locali [expr {$pwell_left - 1.0}] [expr {$pwell_bottom - 1.0}] [expr {$pwell_right + 1.0}] [expr {$pwell_top + 1.0}] 0.33

# Tie the guard ring to the source
set guard [expr {$m2_y + 0.265}]
rect mcon [expr {$m2_x + 1.0}] [expr {$guard - 0.085}] [expr {$m2_x + 2.6}] [expr {$guard + 0.085}]
rect metal1 [expr {$m2_x + 0.9}] [expr {$guard - 0.18}] [expr {$m2_x + 2.7}] [expr {$guard + 0.18}]
rect via1 [expr {$m2_x + 1.0}] [expr {$guard - 0.13}] [expr {$m2_x + 2.6}] [expr {$guard + 0.13}]

# Tie the deep n-well ring to the drain
set ring_y [expr {$pwell_bottom - 1.0}]
tie $drain_x $ring_y
rect metal2 [expr {$drain_x - 0.25}] [expr {$ring_y - 0.25}] [expr {$drain_x + 0.25}] [expr {$ring_y + 0.25}]
rect via2 [expr {$drain_x - 0.2}] [expr {$ring_y - 0.2}] [expr {$drain_x + 0.2}] [expr {$ring_y + 0.2}]

# Report the well sizes for the well tie check
set pwell_area [expr {($pwell_right - $pwell_left) * ($pwell_top - $pwell_bottom)}]
set pwell_perimeter [expr {2 * ($pwell_right - $pwell_left + $pwell_top - $pwell_bottom)}]
set dnwell_area [expr {($pwell_right - $pwell_left + 3.0) * ($pwell_top - $pwell_bottom + 3.0)}]
set dnwell_perimeter [expr {2 * ($pwell_right - $pwell_left + $pwell_top - $pwell_bottom + 6.0)}]
puts [format "well replica M2 pwell area_um2=%.1f perimeter_um=%.1f dnwell area_um2=%.1f perimeter_um=%.1f" \
    $pwell_area $pwell_perimeter $dnwell_area $dnwell_perimeter]

# Place the right half of the M1 replica
set x [expr {$pwell_right + 2.0 + 1.6}]
place sky130_fd_pr__nfet_01v8 replica_m1_right "w 5 l 0.15 nf 2 guard 0" $x [expr {$diff_y - 0.44}]
strap_fingers [expr {$x + 0.145}] 2 stack_sense replica_source vb1 [expr {$diff_y + 0.2}]
set x [expr {$x + 1.25 + 1.4}]
dummy replica_dummy_right $x
set replica_end [expr {$x + 1.5}]

# Label the replica nets for the well tie check
name_net replica_source metal3 [expr {$source_x - 0.25}] [expr {$diff_y}] [expr {$source_x + 0.25}] [expr {$diff_y + 0.5}] 0
name_net replica_drain metal3 [expr {$drain_x - 0.25}] [expr {$diff_y + 2.5}] [expr {$drain_x + 0.25}] [expr {$diff_y + 3.0}] 0
dict for {net ty} $replica_y { track $net $ty $replica_end }
dict for {net ty} $gate_y { track $net $ty $replica_end }
set replica_top [expr {[dict get $gate_y vss] + 0.5}]

# Draw the NMOS rows
puts "Drawing the NMOS rows"
set res_top [expr {3.0 + 28.73 + 4.16}]
set strip_y [expr {max($replica_top, $res_top) + 2.0}]
tap_strip [expr {$row_x - 1.0}] $ring_right $strip_y

# Place the switches and the mirror legs in one row of thin units
# R, S, s, D, d and F are the reference, stack base, stack extra, driver base,
# driver extra and follower bias units of 1.25 by 2 um, X a dummy.
set leg_units {
    X {1.25 2 vss vss vss}
    R {1.25 2 reference_gate vss reference_gate}
    S {1.25 2 reference_gate vss stack_leg}
    s {1.25 2 reference_gate stack_switch stack_leg}
    D {1.25 2 reference_gate vss driver_leg}
    d {1.25 2 reference_gate driver_switch driver_leg}
    F {1.25 2 reference_gate vss vb1}
}
set half [spelled XFFRSDRsRdSRFF $leg_units]
set units [list {5 0.15 range vss stack_switch} {5 0.15 range stack_switch vss} \
    {5 0.15 range vss driver_switch} {5 0.15 range driver_switch vss}]
set units [concat $units [mirrored $half]]
lassign [unit_row thin nfet_01v8 $units $row_x [expr {$strip_y + 1.0}] 0.3 {range reference_gate vss} \
    {vss stack_switch driver_switch reference_gate stack_leg driver_leg vb1}] top
set strip_y [expr {$top + 1.0}]
set thin_strip $strip_y
tap_strip [expr {$row_x - 1.0}] $ring_right $strip_y

# Place the thick units in one row
# Leg cascodes, follower, power-on pulls and driver replica, left to right.
set units {
    {2.5 0.5 iref reference_gate iref} {2.5 0.5 iref iref reference_gate}
    {2.5 0.5 iref reference_gate iref} {2.5 0.5 iref iref reference_gate}
    {2.5 0.5 iref stack_leg stack_cascode_gate} {2.5 0.5 iref stack_cascode_gate stack_leg}
    {2.5 0.5 iref stack_leg stack_cascode_gate}
    {2.5 0.5 iref driver_leg driver_cascode_gate} {2.5 0.5 iref driver_cascode_gate driver_leg}
    {10 0.5 replica_drain vb1 vdd} {10 0.5 replica_drain vdd vb1}
    {10 0.5 replica_drain vb1 vdd} {10 0.5 replica_drain vdd vb1}
    {5 0.5 power_on vss vb1} {5 0.5 power_on vb1 vss}
    {5 0.5 power_on vss replica_drain} {5 0.5 power_on replica_drain vss}
    {5 0.5 power_on vss replica_drain} {5 0.5 power_on replica_drain vss}
    {2 0.5 vbd driver_sense vbd} {2 0.5 vbd vbd driver_sense}
}
lassign [unit_row thick nfet_g5v0d10v5 $units $row_x [expr {$strip_y + 1.0}] 0.4 {iref replica_drain power_on vbd} \
    {iref reference_gate stack_cascode_gate stack_leg driver_cascode_gate driver_leg vdd vb1 vss replica_drain vbd driver_sense}] top thick_end
set strip_y [expr {$top + 1.0}]
tap_strip [expr {$row_x - 1.0}] $ring_right $strip_y

# Draw the PMOS rows in one n-well on vdd
puts "Drawing the PMOS rows"
set pmos_bottom [expr {$strip_y + 2.0}]

# Place the stack mirror and its cascode as two matched rows
# O and D are output and diode fingers of 4 um, X a dummy.
set mirror {X {4 1 vdd vdd vdd} O {4 1 stack_mirror_gate vdd stack_out_middle} D {4 1 stack_mirror_gate vdd stack_diode_middle}}
set cascode {X {4 1 vdd vdd vdd} O {4 1 stack_cascode_gate stack_out_middle replica_drain} D {4 1 stack_cascode_gate stack_diode_middle stack_mirror_gate}}
set mirror_half [spelled XOOOOOOODOOOOOOO $mirror]
set cascode_half [spelled XOOOOOOODOOOOOOO $cascode]
lassign [unit_row stack_mirror pfet_g5v0d10v5 [mirrored $mirror_half] $row_x [expr {$pmos_bottom + 1.0}] 0 \
    {stack_mirror_gate vdd} {vdd stack_diode_middle stack_out_middle}] top pmos_end
lassign [unit_row stack_cascode pfet_g5v0d10v5 [mirrored $cascode_half] $row_x [expr {$top + 0.5}] 0 \
    {stack_cascode_gate vdd} {vdd stack_diode_middle stack_out_middle stack_mirror_gate replica_drain}] top

# Run an n-tap strip between the stack and driver rows
set well_left [expr {$row_x - 1.5}]
set well_right [expr {$pmos_end + 1.0}]
set strip_y [expr {$top + 0.8}]
rect mvnsubdiff $well_left [expr {$strip_y - 0.25}] $well_right [expr {$strip_y + 0.25}]
rect mvnsubdiffcont [expr {$well_left + 0.2}] [expr {$strip_y - 0.085}] [expr {$well_right - 0.2}] [expr {$strip_y + 0.085}]
rect locali $well_left [expr {$strip_y - 0.165}] $well_right [expr {$strip_y + 0.165}]

# Place the driver mirror and its cascode the same way with 2 um fingers
set mirror {X {2 1 vdd vdd vdd} O {2 1 driver_mirror_gate vdd driver_out_middle} D {2 1 driver_mirror_gate vdd driver_diode_middle}}
set cascode {X {2 1 vdd vdd vdd} O {2 1 driver_cascode_gate driver_out_middle vbd} D {2 1 driver_cascode_gate driver_diode_middle driver_mirror_gate}}
set mirror_half [spelled XOODOOO $mirror]
set cascode_half [spelled XOODOOO $cascode]
lassign [unit_row driver_mirror pfet_g5v0d10v5 [mirrored $mirror_half] $row_x [expr {$strip_y + 0.8}] 0 \
    {driver_mirror_gate vdd} {vdd driver_diode_middle driver_out_middle}] top
lassign [unit_row driver_cascode pfet_g5v0d10v5 [mirrored $cascode_half] $row_x [expr {$top + 0.5}] 0 \
    {driver_cascode_gate vdd} {vdd driver_diode_middle driver_out_middle driver_mirror_gate vbd}] top
set pmos_top [expr {$top + 0.5}]

# Surround the PMOS rows with their n-well and tie its tap ring to vdd
rect nwell [expr {$well_left - 0.6}] [expr {$pmos_bottom - 0.6}] [expr {$well_right + 0.6}] [expr {$pmos_top + 0.6}]
ring mvnsubdiff $well_left $pmos_bottom $well_right $pmos_top 0.5
ring mvnsubdiffcont $well_left $pmos_bottom $well_right $pmos_top 0.17
ring locali $well_left $pmos_bottom $well_right $pmos_top 0.33
foreach y [dict get $spine_span vdd] {
    if {$y > $pmos_bottom && $y < $pmos_top} { tie $well_left $y }
}

# Draw the resistors below the NMOS rows
# Each unit is 0.35 um wide. Heads join in metal1, and each net leaves a head
# through a via stack and a metal4 stub at a height no other stub uses.
puts "Drawing the resistors"
set res_x [expr {$replica_end + 3.0}]
set res_y 3.0

# Place one resistor unit and return the x of its head
proc resistor {name l x y} {
    place sky130_fd_pr__res_high_po_0p35 $name "w 0.35 l $l guard 0" $x $y
    return [expr {$x + 0.175}]
}

# Join two heads in metal1
proc strap {x1 x2 y} {
    rect metal1 [expr {$x1 - 0.125}] [expr {$y + 0.2}] [expr {$x2 + 0.125}] [expr {$y + 1.9}]
}

# Take a head up to a metal4 stub
proc head_stub {net x y} {
    stack [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] 4
    stub $net $x $y
}

# Return a head to the substrate ring below
proc head_to_ring {x y} {
    rect metal1 [expr {$x - 0.125}] 0 [expr {$x + 0.125}] [expr {$y + 1.0}]
}

# Run the RANGE pull-down as eleven units
set length 28.73
set top [expr {$res_y + $length + 4.16}]
set heads {}
for {set k 1} {$k <= 11} {incr k} {
    lappend heads [resistor range_pulldown$k $length [expr {$res_x + 2.2 * ($k - 1)}] $res_y]
}
head_stub range [lindex $heads 0] [expr {$top - 0.7}]
for {set k 0} {$k < 10} {incr k} {
    set y [expr {$k % 2 == 0 ? $res_y : $top - 2.1}]
    strap [lindex $heads $k] [lindex $heads [expr {$k + 1}]] $y
}
head_to_ring [lindex $heads 10] $res_y

# Run the power-on resistor as two units
set x [expr {$res_x + 2.2 * 11}]
set length 26.65
set first [resistor power_on_resistor1 $length $x $res_y]
set second [resistor power_on_resistor2 $length [expr {$x + 2.2}] $res_y]
strap $first $second [expr {$res_y + $length + 4.16 - 2.1}]
head_stub power_on $first [expr {$res_y + 0.5}]
head_to_ring $second $res_y

# Place the two cascode bias resistors
set length 19.1
set x [resistor stack_bias $length [expr {$res_x + 2.2 * 13}] $res_y]
head_stub stack_cascode_gate $x [expr {$res_y + 1.6}]
head_stub stack_mirror_gate $x [expr {$res_y + $length + 4.16 - 1.0}]
set driver_y [expr {$res_y + 3.0}]
set x [resistor driver_bias $length [expr {$res_x + 2.2 * 14}] $driver_y]
head_stub driver_cascode_gate $x [expr {$driver_y + 1.0}]
head_stub driver_mirror_gate $x [expr {$driver_y + $length + 4.16 - 1.0}]

# Draw the capacitors
# The power-on capacitor sits beside the resistors with its bottom plate
# facing them, and the compensation and vbd capacitors right of the thick
# row with their bottom plates on a vss bar to the ring.
puts "Drawing the capacitors"
set x [expr {$res_x + 2.2 * 15 + 1.0}]
place sky130_fd_pr__cap_mim_m3_1 power_on_capacitor "w 30 l 30" $x $res_y 1
stub power_on [expr {$x + 0.26}] [expr {$res_y + 8.0}]
set vdd_y [expr {$res_top + 1.0}]
rect metal4 [expr {$x + 10.0}] [expr {$res_y + 29.5}] [expr {$x + 10.5}] [expr {$vdd_y + 0.25}]
stub vdd [expr {$x + 10.5}] $vdd_y

set cap_y [expr {$thin_strip + 2.5}]
set x [expr {$thick_end + 3.0}]
place sky130_fd_pr__cap_mim_m3_1 compensation "w 22 l 22" $x $cap_y
stub replica_drain [expr {$x + 1.0}] [expr {$cap_y + 11.0}]
set bar_y [expr {$cap_y - 1.0}]
rect metal4 [expr {$x + 23.36}] [expr {$bar_y - 0.25}] [expr {$x + 23.84}] [expr {$cap_y + 1.0}]
set x [expr {$x + 23.86 + 2.0}]
place sky130_fd_pr__cap_mim_m3_1 vbd_decoupling "w 22 l 22" $x $cap_y
rect metal4 [expr {$x + 5.0}] [expr {$cap_y + 21.5}] [expr {$x + 5.5}] [expr {$cap_y + 24.5}]
stub vbd [expr {$x + 5.5}] [expr {$cap_y + 24.25}]
rect metal4 [expr {$x + 23.36}] [expr {$bar_y - 0.25}] [expr {$x + 23.84}] [expr {$cap_y + 1.0}]
rect metal4 [expr {$x - 2.5}] [expr {$bar_y - 0.25}] [expr {$ring_right + 0.5}] [expr {$bar_y + 0.25}]
stack [expr {$ring_right - 0.2}] [expr {$bar_y - 0.2}] [expr {$ring_right + 0.2}] [expr {$bar_y + 0.2}] 4

# Surround the block with the substrate ring on vss
puts "Drawing the substrate ring"
set ring_top [expr {$pmos_top + 2.0}]
ring psubdiff -1.5 0 $ring_right $ring_top 0.6
ring psubdiffcont -1.5 0 $ring_right $ring_top 0.17
ring locali -1.5 0 $ring_right $ring_top 0.4
ring mcon -1.5 0 $ring_right $ring_top 0.17
ring metal1 -1.5 0 $ring_right $ring_top 1.0
set sx [dict get $spine_x vss]
stack [expr {$sx - 0.2}] -0.2 [expr {$sx + 0.2}] 0.2 3
dict lappend spine_span vss 0

# Run the spines and label the ports at their feet
set ports {iref range vg2 vb1 vbd vdd vss stack_sense driver_sense}
dict for {net ys} $spine_span {
    set sx [dict get $spine_x $net]
    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.25}]
    rect metal3 [expr {$sx - 0.25}] $low [expr {$sx + 0.25}] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
    if {$net in $ports} {
        name_net $net metal3 [expr {$sx - 0.25}] $low [expr {$sx + 0.25}] [expr {$low + 0.5}]
    }
}

# Write the GDS
puts "Writing bias_generator.gds"
select top cell
gds write bias_generator.gds
quit -noprompt
