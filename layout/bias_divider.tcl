# DAESP bias divider layout

# One row of identical res_high_po units sits above three columns of MIM
# units, C2 and C3 on the left and C4 on the right. The row holds a dummy,
# the 21 chain units of R1 to R3 interleaved, a dummy, the 7 units of R4 and
# a dummy. The foot diode sits left of the row.
#
# Each unit's heads are at its top and bottom. Chain units join through
# metal1 stubs to metal2 tracks above and below the row, and every net that
# leaves the row drops to the capacitors in metal3, outside the row's
# resistor bodies.

drc off
units internal
snap internal
load bias_divider -force

# Set the resistor row (um)
set unit_w 0.69
set unit_l 1.56
set pitch 1.17
set row_x 26.0
set row_y 116.0
set head_in 0.725
set track_first 3.6
set track_pitch 0.8

# Interleave R1 (A), R2 (B) and R3 (C) in the chain
# Each resistor's units have their centroid at the chain's middle unit.
set chain {B A C A C A B A B B A B C A C A B A C A B}
set dummies {0 22 30}
set r4_units {23 24 25 26 27 28 29}

# Set the capacitor columns (um)
set cap_size 25
set cap_pitch_y 26.0
set cap_bottom 12.7
set columns {c2 14.43 c3 42.73 c4 70.2}
set mirrored {c4}

# Set the drops from the row to the capacitors (x in um)
set vss_drop 10.0
set foot_x 22.0

# Convert um to the 5 nm internal grid
proc to_grid {value} {
    return [expr {int(round($value * 200))}]
}

# Paint a rectangle
proc rect {layer x1 y1 x2 y2} {
    box values [to_grid [expr {min($x1, $x2)}]] [to_grid [expr {min($y1, $y2)}]] \
        [to_grid [expr {max($x1, $x2)}]] [to_grid [expr {max($y1, $y2)}]]
    paint $layer
}

# Paint a square contact with its metals around a point
proc via {layer x y {half 0.15}} {
    set lower [dict get {via1 metal1 via2 metal2 via3 metal3} $layer]
    set upper [dict get {via1 metal2 via2 metal3 via3 metal4} $layer]
    set pad [expr {$half + 0.1}]
    rect $lower [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect $upper [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Place a generated device with its centre at x, y
proc place {device name parameters x y {flip 0}} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$parameters
    select cell $name
    if {$flip} { sideways }
    set b [box values]
    set width [expr {([lindex $b 2] - [lindex $b 0]) * 0.005}]
    set height [expr {([lindex $b 3] - [lindex $b 1]) * 0.005}]
    move to [format %.3fum [expr {$x - $width / 2.0}]] [format %.3fum [expr {$y - $height / 2.0}]]
    select clear
}

# Label a port on metal
proc name_port {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
    port make
}

# Centre of a unit in the row
proc unit_x {index} {
    global row_x pitch
    return [expr {$row_x + $pitch * $index}]
}

# Find each column's top-plate bar
foreach {name cx} $columns {
    set bar_x($name) [expr {$cx + ($name in $mirrored ? 14.13 : -14.13)}]
}

# Place the resistor row
puts "Drawing the resistor row"
for {set index 0} {$index <= 30} {incr index} {
    place sky130_fd_pr__res_high_po_0p69 unit$index "w $unit_w l $unit_l guard 0" [unit_x $index] $row_y
}

# Order the chain from the foot up
# R1 runs left to right, R2 back and R3 left to right again, so that the
# links at vg2 and vg3 join neighbouring units.
foreach letter {A B C} { set units($letter) {} }
for {set position 0} {$position < 21} {incr position} {
    lappend units([lindex $chain $position]) [expr {$position + 1}]
}
set visit [concat $units(A) [lreverse $units(B)] $units(C)]
set vg2_link [expr {[llength $units(A)] - 1}]
set vg3_link [expr {[llength $units(A)] + [llength $units(B)] - 1}]
puts "Chain from the foot up: $visit"

# List the wires on each side of the row
# A wire is a net, a span in x and the units whose heads it joins. Unit k of
# the chain enters at its bottom when k is even, so link k lies on top. With
# 9, 7 and 5 units vg2 lies on top and vg3 below.
set wires(top) {}
set wires(bottom) {}
for {set k 0} {$k < 20} {incr k} {
    set a [lindex $visit $k]
    set b [lindex $visit [expr {$k + 1}]]
    set side [expr {$k % 2 == 0 ? "top" : "bottom"}]
    set net link$k
    if {$k == $vg2_link} { set net vg2 } elseif {$k == $vg3_link} { set net vg3 }
    set x1 [unit_x [expr {min($a, $b)}]]
    set x2 [unit_x [expr {max($a, $b)}]]
    if {$net eq "vg2"} { set x1 $bar_x(c2) }
    lappend wires($side) [list $net $x1 $x2 [list $a $b]]
}
set last [lindex $visit end]
lappend wires(top) [list vdd [unit_x $last] $bar_x(c4) [list $last [lindex $r4_units 0]]]
lappend wires(bottom) [list foot [expr {$foot_x + 1.15}] [unit_x [lindex $visit 0]] [list [lindex $visit 0]]]

# Set each wire on a track
# Greedy on the left edge, with the dummies' vss on the outermost track.
foreach side {top bottom} {
    set ends {}
    set placed {}
    foreach wire [lsort -real -index 1 $wires($side)] {
        lassign $wire net x1 x2 heads
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] > $x1 - 0.9} { incr track }
        if {$track == [llength $ends]} { lappend ends $x2 } else { lset ends $track $x2 }
        lappend placed [list $net $x1 $x2 $heads $track]
    }
    lappend placed [list vss $vss_drop [unit_x 30] $dummies [llength $ends]]
    set tracks($side) $placed
    puts "[llength $ends] tracks $side, vss on track [llength $ends]"
}

# Draw the tracks and their stubs
foreach side {top bottom} direction {1 -1} {
    foreach wire $tracks($side) {
        lassign $wire net x1 x2 heads track
        set y [expr {$row_y + $direction * ($track_first + $track_pitch * $track)}]
        set track_y($side,$net) $y
        rect metal2 [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y + 0.2}]
        foreach index $heads {
            set x [unit_x $index]
            rect metal1 [expr {$x - 0.15}] [expr {$row_y + $direction * $head_in}] [expr {$x + 0.15}] [expr {$y + $direction * 0.25}]
            via via1 $x $y
        }
    }
}

# Join R4's units in a snake
# Its first unit takes vdd at its top, so the links start at the bottom.
for {set k 0} {$k < 6} {incr k} {
    set x [unit_x [lindex $r4_units $k]]
    set direction [expr {$k % 2 == 0 ? -1 : 1}]
    rect metal1 [expr {$x - 0.295}] [expr {$row_y + $direction * 1.5}] [expr {$x + $pitch + 0.295}] [expr {$row_y + $direction * 2.5}]
}

# Bring vg4 down from R4's last unit
set vg4_x [unit_x [lindex $r4_units end]]
set vg4_y [expr {$row_y - $track_first}]
rect metal1 [expr {$vg4_x - 0.15}] [expr {$row_y - $head_in}] [expr {$vg4_x + 0.15}] [expr {$vg4_y - 0.25}]
via via1 $vg4_x $vg4_y
via via2 $vg4_x $vg4_y 0.2

# Place the foot diode left of the row
puts "Drawing the foot diode"
place sky130_fd_pr__nfet_01v8 foot "w 5 l 0.15 nf 1 guard 1" $foot_x $row_y

# Tie the source and the guard ring to vss
rect metal1 [expr {$foot_x - 1.3}] [expr {$row_y - 0.5}] [expr {$foot_x - 0.105}] [expr {$row_y + 0.5}]
rect mcon [expr {$foot_x - 0.875}] [expr {$row_y - 0.4}] [expr {$foot_x - 0.705}] [expr {$row_y + 0.4}]
set vss_y $track_y(bottom,vss)
rect metal1 [expr {$foot_x - 1.3}] [expr {$vss_y - 0.25}] [expr {$foot_x - 1.0}] [expr {$row_y + 0.5}]
via via1 [expr {$foot_x - 1.15}] $vss_y

# Join the drain to the lower gate contact and the foot track
# The upper gate contact is left open and grown to metal1's minimum area.
rect metal1 [expr {$foot_x - 0.145}] [expr {$row_y + 2.66}] [expr {$foot_x + 0.145}] [expr {$row_y + 3.0}]
rect metal1 [expr {$foot_x + 0.105}] [expr {$row_y - 0.5}] [expr {$foot_x + 1.3}] [expr {$row_y + 0.5}]
rect metal1 [expr {$foot_x - 0.145}] [expr {$row_y - 3.9}] [expr {$foot_x + 0.145}] [expr {$row_y - 2.66}]
rect metal1 [expr {$foot_x - 0.145}] [expr {$row_y - 3.9}] [expr {$foot_x + 1.3}] [expr {$row_y - 3.6}]
set foot_y $track_y(bottom,foot)
rect metal1 [expr {$foot_x + 1.0}] [expr {$foot_y - 0.25}] [expr {$foot_x + 1.3}] [expr {$row_y + 0.5}]
via via1 [expr {$foot_x + 1.15}] $foot_y

# Place the capacitor columns
# Each column is four units of 25 um. The top plates join through a metal4
# bar outside the column, the bottom plates through their metal3 and their
# own metal4 strips. C4 is mirrored, so that its bar lies on the right.
puts "Drawing the capacitors"
set cap_top [expr {$cap_bottom + 3 * $cap_pitch_y + 12.7}]
foreach {name cx} $columns {
    set flip [expr {$name in $mirrored}]
    set side [expr {$flip ? 1 : -1}]
    for {set j 0} {$j < 4} {incr j} {
        set cy [expr {$cap_bottom + $cap_pitch_y * $j}]
        place sky130_fd_pr__cap_mim_m3_1 ${name}_$j "w $cap_size l $cap_size" $cx $cy $flip
        rect metal4 [expr {$cx + $side * 13.83}] [expr {$cy - 3}] [expr {$cx + $side * 11.0}] [expr {$cy + 3}]
        if {$j < 3} {
            rect metal3 [expr {$cx - 13.43}] [expr {$cy + 12.7}] [expr {$cx + 13.43}] [expr {$cy + $cap_pitch_y - 12.7}]
            rect metal4 [expr {$cx - $side * 12.93}] [expr {$cy + 12.64}] [expr {$cx - $side * 13.41}] [expr {$cy + $cap_pitch_y - 12.64}]
        }
    }
    rect metal4 [expr {$bar_x($name) - 0.3}] [expr {$cap_bottom - 12.3}] [expr {$bar_x($name) + 0.3}] [expr {$cap_top + 2.0}]
}

# Join the bottom plates of C2 and C3 into one vss sheet
rect metal3 [expr {[dict get $columns c2] + 13.43}] [expr {$cap_bottom - 12.7}] [expr {[dict get $columns c3] - 13.43}] $cap_top

# Drop the nets to the capacitors
# vg2 and vdd come down outside the row, vg3 and vss below it, and vg4 lands
# on C4's bottom plate.
set landing [expr {$cap_top + 1.5}]
foreach {net side x} [list vg2 top $bar_x(c2) vdd top $bar_x(c4) vg3 bottom $bar_x(c3)] {
    set y $track_y($side,$net)
    via via2 $x $y 0.2
    rect metal3 [expr {$x - 0.3}] $landing [expr {$x + 0.3}] $y
    via via3 $x $landing 0.2
}
foreach side {top bottom} {
    via via2 $vss_drop $track_y($side,vss) 0.2
}
rect metal3 [expr {$vss_drop - 0.3}] [expr {$cap_top - 1.0}] [expr {$vss_drop + 0.3}] $track_y(top,vss)
rect metal3 [expr {$vg4_x - 0.3}] [expr {$cap_top - 1.0}] [expr {$vg4_x + 0.3}] $vg4_y

# Label the ports
name_port vdd metal4 [expr {$bar_x(c4) - 0.3}] 40 [expr {$bar_x(c4) + 0.3}] 42
name_port vg2 metal4 [expr {$bar_x(c2) - 0.3}] 40 [expr {$bar_x(c2) + 0.3}] 42
name_port vg3 metal4 [expr {$bar_x(c3) - 0.3}] 40 [expr {$bar_x(c3) + 0.3}] 42
name_port vg4 metal3 [expr {$vg4_x - 0.3}] [expr {$cap_top + 1.0}] [expr {$vg4_x + 0.3}] [expr {$cap_top + 2.0}]
name_port vss metal3 [expr {$vss_drop - 0.3}] [expr {$cap_top + 1.0}] [expr {$vss_drop + 0.3}] [expr {$cap_top + 2.0}]

# Write the GDS
puts "Writing bias_divider.gds"
select top cell
gds write bias_divider.gds
quit -noprompt
