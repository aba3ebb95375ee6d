# cap_hold layout

# Set the sizes, in um
set columns 14
set rows 14
set pitch_x 4.5
set pitch_y 8.5
set capm_half_x 1.0
set capm_half_y 3.0
set plate_half_x 1.4
set plate_half_y 3.4
set contact_half_x 0.7
set contact_half_y 2.7
set pad_half_x 0.75
set pad_half_y 2.75
set stub_half 0.3
set rail_half 0.3
set track_offset 0.35
set track_width 0.14
set tab_height 0.35
set tab_length 0.55
set via2_half 0.14
set tie_reach 1.3
set tie_offset 0.65
set tie_half 0.2
set spine_width 1.0
set spine_gap 0.5
set collector_gap 1.6
set collector_width 0.5
set collector_pitch 1.0
set plates {plate plate_ref}
set decap_width 20.0
set decap_length 25.0
set decap_gap 2.0
set decap_margin 1.0
set plate_width 4.6
set ref_width 19
set copy_width 1
set device_bottom 8.0
set copy_bottom 20.5
set out build/layout

# Paint one rectangle
proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Drop a via from met3 to met2 on a landing wider along the track
proc landing {x y} {
    set half $::via2_half
    rect m2 [expr {$x - $half - 0.045}] [expr {$y - $half}] [expr {$x + $half + 0.045}] [expr {$y + $half}]
    rect via2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Stack vias at one point, from metal1 up to the given metal
proc stack {x y top} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    if {$top < 3} return
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    if {$top < 4} return
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# Place a label on metal and make it a port
proc pin {name layer index x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name center $layer
    port make $index
}

# Name an inner net
proc label_net {label layer x y} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $label center $layer
}

# Find the centre of a grid cell
proc centre_x {index} {
    return [expr {$index * $::pitch_x}]
}
proc centre_y {index} {
    return [expr {$index * $::pitch_y}]
}

# Assign the active units to the two plates as a checkerboard.
# On a square of even side it is symmetric about the centre, so both plates
# share one centroid and every row and column holds as many of each.
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set assigned($column,$row) [lindex $plates [expr {($column + $row) % 2}]]
    }
}

cellname rename (UNNAMED) cap_hold

set grid_x [expr {$columns + 2}]
set grid_y [expr {$rows + 2}]
set last_x [centre_x [expr {$grid_x - 1}]]
set last_y [centre_y [expr {$grid_y - 1}]]
set ring_left [expr {-$plate_half_x - $tie_reach}]
set ring_right [expr {$last_x + $plate_half_x + $tie_reach}]
set ring_bottom [expr {-$plate_half_y - $tie_reach}]
set ring_top [expr {$last_y + $plate_half_y + $tie_reach}]

# Draw the dummy ring's bottom plate as one met3 frame
rect m3 $ring_left $ring_bottom $ring_right $plate_half_y
rect m3 $ring_left [expr {$last_y - $plate_half_y}] $ring_right $ring_top
rect m3 $ring_left $ring_bottom $plate_half_x $ring_top
rect m3 [expr {$last_x - $plate_half_x}] $ring_bottom $ring_right $ring_top

# Draw every unit with its top-plate pad.
# The margins of plate, pad and contact round each capacitor and the 1.7 um
# gap between plates are the array's, so the units' edges couple alike.
for {set row 0} {$row < $grid_y} {incr row} {
    for {set column 0} {$column < $grid_x} {incr column} {
        set x [centre_x $column]
        set y [centre_y $row]
        rect m3 [expr {$x - $plate_half_x}] [expr {$y - $plate_half_y}] [expr {$x + $plate_half_x}] [expr {$y + $plate_half_y}]
        rect mimcap [expr {$x - $capm_half_x}] [expr {$y - $capm_half_y}] [expr {$x + $capm_half_x}] [expr {$y + $capm_half_y}]
        rect m4 [expr {$x - $pad_half_x}] [expr {$y - $pad_half_y}] [expr {$x + $pad_half_x}] [expr {$y + $pad_half_y}]
        rect mimcc [expr {$x - $contact_half_x}] [expr {$y - $contact_half_y}] [expr {$x + $contact_half_x}] [expr {$y + $contact_half_y}]
    }
}

# Tie each dummy's top plate down to the ring, outwards
proc tie {column row dx dy} {
    set x [centre_x $column]
    set y [centre_y $row]
    set via_x [expr {$x + $dx * ($::plate_half_x + $::tie_offset)}]
    set via_y [expr {$y + $dy * ($::plate_half_y + $::tie_offset)}]
    set end_x [expr {$via_x + $dx * 0.3}]
    set end_y [expr {$via_y + $dy * 0.3}]
    set wide_x [expr {$dx == 0 ? $::stub_half : 0}]
    set wide_y [expr {$dy == 0 ? $::stub_half : 0}]
    rect m4 [expr {min($x, $end_x) - $wide_x}] [expr {min($y, $end_y) - $wide_y}] \
        [expr {max($x, $end_x) + $wide_x}] [expr {max($y, $end_y) + $wide_y}]
    rect via3 [expr {$via_x - $::tie_half}] [expr {$via_y - $::tie_half}] \
        [expr {$via_x + $::tie_half}] [expr {$via_y + $::tie_half}]
}
for {set column 0} {$column < $grid_x} {incr column} {
    tie $column 0 0 -1
    tie $column [expr {$grid_y - 1}] 0 1
}
for {set row 1} {$row < $grid_y - 1} {incr row} {
    tie 0 $row -1 0
    tie [expr {$grid_x - 1}] $row 1 0
}

# Run a hold rail in every row gap, joined by a spine on the left.
# These copy the array's top-plate rails, stubs and spine in width and in
# spacing to the plates, over field with no shield, so the hold node's wiring
# capacitance tracks the top plate's over the metal corners.
set spine_right [expr {$ring_left - $spine_gap}]
set spine_left [expr {$spine_right - $spine_width}]
for {set gap 0} {$gap < $grid_y - 1} {incr gap} {
    set y [expr {[centre_y $gap] + $pitch_y / 2.0}]
    rect m4 $spine_left [expr {$y - $rail_half}] [expr {$last_x + $plate_half_x}] [expr {$y + $rail_half}]
}
set rail_bottom [expr {$pitch_y / 2.0 - $rail_half}]
set rail_top [expr {[centre_y [expr {$grid_y - 2}]] + $pitch_y / 2.0 + $rail_half}]
rect m4 $spine_left $rail_bottom $spine_right $rail_top

# Join every active pad to the rail above with the array's stub
for {set row 1} {$row < $grid_y - 1} {incr row} {
    for {set column 1} {$column < $grid_x - 1} {incr column} {
        set x [centre_x $column]
        set y [centre_y $row]
        rect m4 [expr {$x - $stub_half}] [expr {$y + $pad_half_y - 0.05}] [expr {$x + $stub_half}] [expr {$y + $pitch_y / 2.0}]
    }
}

# Draw the plate collectors on met3, right of the ring
set collector_start [expr {$ring_right + $collector_gap}]
set collector_bottom [expr {[centre_y 1] - $plate_half_y}]
foreach plate $plates {
    set x [expr {$collector_start + $collector_width / 2.0 + [lsearch $plates $plate] * $collector_pitch}]
    set collector($plate) $x
    rect m3 [expr {$x - $collector_width / 2.0}] $collector_bottom [expr {$x + $collector_width / 2.0}] $ring_top
}
set collector_end [expr {$collector_start + [llength $plates] * $collector_pitch}]

# Tap each bottom plate onto its plate's met2 track, under the row as in the array
for {set row 0} {$row < $rows} {incr row} {
    set y [centre_y [expr {$row + 1}]]
    array unset leftmost
    for {set column 0} {$column < $columns} {incr column} {
        set plate $assigned($column,$row)
        set x [centre_x [expr {$column + 1}]]
        set track [expr {$y + ([lsearch $plates $plate] * 2 - 1) * $track_offset}]
        set tab_low [expr {$x - $plate_half_x - $tab_length}]
        set via [expr {$tab_low + $tab_length / 2.0}]
        rect m3 $tab_low [expr {$track - $tab_height / 2.0}] [expr {$x - $plate_half_x}] [expr {$track + $tab_height / 2.0}]
        landing $via $track
        if {![info exists leftmost($plate)]} {set leftmost($plate) $via}
    }
    foreach plate $plates {
        set track [expr {$y + ([lsearch $plates $plate] * 2 - 1) * $track_offset}]
        set x $collector($plate)
        rect m2 [expr {$leftmost($plate) - $via2_half - 0.1}] [expr {$track - $track_width / 2.0}] [expr {$x + $via2_half + 0.1}] [expr {$track + $track_width / 2.0}]
        landing $x $track
    }
}

# Place the switches right of the collectors, each in its own guard ring.
# The widths are the wgnd and wref that whisar_frontend passes, fixed here.
# The generator puts a device's guard ring with its lower-left corner at the
# box, the left diffusion contact 0.57 um and the right one 1.01 um in from it,
# and the gate contact 0.79 um in, just over w + 0.7 um up.
set plate_switch [expr {$collector_end + 3.7}]
set ref_switch [expr {$plate_switch + 5.0}]
set copy_switch [expr {$ref_switch + 6.5}]
set left_contact 0.57
set right_contact 1.01
set gate_contact 0.79
box values ${plate_switch}um ${device_bottom}um ${plate_switch}um ${device_bottom}um
magic::gencell sky130::sky130_fd_pr__nfet_01v8 mplate w $plate_width l 0.15 nf 1 guard 1 botc 0 viagb 100
box values ${ref_switch}um ${device_bottom}um ${ref_switch}um ${device_bottom}um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_hvt mref w $ref_width l 0.15 nf 1 guard 1 botc 0 viagl 100
box values ${copy_switch}um ${copy_bottom}um ${copy_switch}um ${copy_bottom}um
magic::gencell sky130::sky130_fd_pr__pfet_01v8 mcopy w $copy_width l 0.15 nf 1 guard 1 botc 0 viagb 100

# Draw the decoupling capacitors above the switches, well apart from the units
set decap_left [expr {$plate_switch + 0.5}]
set decap_bottom 34.0
set base_left [expr {$collector_end + 1.0}]
set base_right [expr {$decap_left + 2 * $decap_width + $decap_gap + $decap_margin}]
set base_top [expr {$decap_bottom + 3 * $decap_length + 2 * $decap_gap + $decap_margin}]
rect m3 $base_left [expr {$decap_bottom - $decap_margin}] $base_right $base_top
foreach column {0 1} {
    set x1 [expr {$decap_left + $column * ($decap_width + $decap_gap)}]
    set x2 [expr {$x1 + $decap_width}]
    set strap($column) [expr {($x1 + $x2) / 2.0}]
    for {set row 0} {$row < 3} {incr row} {
        set y1 [expr {$decap_bottom + $row * ($decap_length + $decap_gap)}]
        set y2 [expr {$y1 + $decap_length}]
        rect mimcap $x1 $y1 $x2 $y2
        rect m4 [expr {$x1 + 0.25}] [expr {$y1 + 0.25}] [expr {$x2 - 0.25}] [expr {$y2 - 0.25}]
        rect mimcc [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
    }
    rect m4 [expr {$strap($column) - 3.0}] $decap_bottom [expr {$strap($column) + 3.0}] [expr {$base_top - $decap_margin}]
}

# Tie the decoupling base down to the ring's bottom edge
rect m3 $base_left $ring_bottom [expr {$base_left + 1.0}] $base_top
rect m3 $ring_right $ring_bottom [expr {$plate_switch + 2.0}] $plate_half_y

# Tie MPLATE's source and ring down to vss on the bottom edge
set x $plate_switch
set y $device_bottom
set tap_y 2.5
rect m1 [expr {$x + 0.455}] [expr {$y + 0.1}] [expr {$x + 0.685}] [expr {$y + 0.5}]
rect m1 [expr {$x + 0.6}] [expr {$tap_y - 0.3}] [expr {$x + 1.0}] $y
stack [expr {$x + 0.8}] $tap_y 3

# Take MPLATE's gate up to the vdd line
set vdd_y 14.5
rect m1 [expr {$x + 0.645}] [expr {$y + $plate_width + 0.7}] [expr {$x + 0.935}] [expr {$vdd_y + 0.2}]
stack [expr {$x + $gate_contact}] $vdd_y 2

# Run MPLATE's drain to the plate collector
set plate_y 10.8
stack [expr {$x + $right_contact}] $plate_y 2
rect m2 [expr {$collector(plate) - 0.2}] [expr {$plate_y - 0.15}] [expr {$x + $right_contact}] [expr {$plate_y + 0.15}]
landing $collector(plate) $plate_y

# Tie MREF's ring to the vdd line and run its drain to the plate_ref collector
set x $ref_switch
stack $x $vdd_y 2
set ref_y 18.0
stack [expr {$x + $right_contact}] $ref_y 2
rect m2 [expr {$collector(plate_ref) - 0.2}] [expr {$ref_y - 0.15}] [expr {$x + $right_contact}] [expr {$ref_y + 0.15}]
landing $collector(plate_ref) $ref_y

# Tie MREF's gate up to the decoupling base at vss
set gate_top [expr {$device_bottom + $ref_width + 1.8}]
rect m1 [expr {$x + 0.645}] [expr {$device_bottom + $ref_width + 0.7}] [expr {$x + 0.935}] [expr {$gate_top + 0.2}]
stack [expr {$x + $gate_contact}] $gate_top 3
rect m3 [expr {$x + $gate_contact - 0.2}] $gate_top [expr {$x + $gate_contact + 0.2}] $decap_bottom

# Join MREF's source, MCOPY's drain and the CCOPY plates on vref_copy
set copy_y [expr {$copy_bottom + 0.975}]
stack [expr {$x + $left_contact}] $copy_y 2
stack [expr {$copy_switch + $left_contact}] $copy_y 2
rect m2 [expr {$x + $left_contact}] [expr {$copy_y - 0.15}] [expr {$copy_switch + $left_contact}] [expr {$copy_y + 0.15}]
set copy_riser [expr {$ref_switch + 3.5}]
stack $copy_riser $copy_y 4
rect m4 [expr {$copy_riser - 0.5}] [expr {$copy_y - 0.25}] [expr {$copy_riser + 0.5}] [expr {$decap_bottom + 1.0}]

# Tie MCOPY's ring down to the vdd line, and run that line to the right edge
set x $copy_switch
set y $copy_bottom
set edge $base_right
stack [expr {$x + $gate_contact}] $y 2
rect m2 [expr {$x + $gate_contact - 0.13}] $vdd_y [expr {$x + $gate_contact + 0.13}] $y
rect m2 [expr {$plate_switch + $gate_contact}] [expr {$vdd_y - 0.15}] $edge [expr {$vdd_y + 0.15}]

# Run MCOPY's gate to the right edge as tp_on_b
set control_y [expr {$y + 3.2}]
rect m1 [expr {$x + 0.645}] [expr {$y + $copy_width + 0.7}] [expr {$x + 0.935}] [expr {$control_y + 0.2}]
stack [expr {$x + $gate_contact}] $control_y 2
rect m2 [expr {$x + $gate_contact}] [expr {$control_y - 0.15}] $edge [expr {$control_y + 0.15}]

# Join MCOPY's source to the CREF plates on vref
stack [expr {$x + $right_contact}] $copy_y 2
set vref_riser $strap(1)
rect m2 [expr {$x + $right_contact}] [expr {$copy_y - 0.15}] $vref_riser [expr {$copy_y + 0.15}]
stack $vref_riser $copy_y 4
rect m4 [expr {$vref_riser - 0.5}] [expr {$copy_y - 0.25}] [expr {$vref_riser + 0.5}] [expr {$decap_bottom + 1.0}]

# Name the inner nets
label_net plate m3 $collector(plate) $ring_top
label_net plate_ref m3 $collector(plate_ref) $ring_top
label_net vref_copy m4 $copy_riser [expr {$copy_y + 2.0}]

# Label the ports
pin hold m4 1 $spine_left [expr {$rail_top - 1.0}] $spine_right $rail_top
pin vref m4 2 [expr {$vref_riser - 0.5}] [expr {$copy_y + 1.0}] [expr {$vref_riser + 0.5}] [expr {$copy_y + 2.0}]
pin tp_on_b m2 3 [expr {$edge - 1.0}] [expr {$control_y - 0.15}] $edge [expr {$control_y + 0.15}]
pin vdd m2 4 [expr {$edge - 1.0}] [expr {$vdd_y - 0.15}] $edge [expr {$vdd_y + 0.15}]
pin vss m3 5 $ring_left $ring_bottom [expr {$ring_left + $tie_reach}] [expr {$ring_bottom + $tie_reach}]

# Write the cell
select top cell
puts "cap_hold: bounding box [box values]"
file mkdir $out
cd $out
save cap_hold
gds write cap_hold
puts "cap_hold: wrote $out/cap_hold.mag and $out/cap_hold.gds"
quit -noprompt
