# bp_bank layout

# Set the fingers of each bit: ground NMOS, input NMOS, input PMOS and vref PMOS,
# each as finger width and count
# Bits 7 to 5 share one finger width on each path and differ only in the count,
# and bit 4 shares the vref PMOS's. Bit 7's vref fingers are 2.38 um, the
# grid's nearest to 19/8 um, which LVS takes within its 1%.
set bits {
    {b7 {1.0 2} {1.0 4} {1.0 4} {2.38 8}}
    {b6 {1.0 1} {1.0 2} {1.0 2} {2.35 4}}
    {b5 {1.0 1} {1.0 1} {1.0 1} {2.35 2}}
    {b4 {0.5 1} {0.5 1} {0.5 1} {2.35 1}}
    {b3 {0.42 1} {0.42 1} {0.42 1} {2.0 1}}
    {b2 {0.42 1} {0.42 1} {0.42 1} {2.0 1}}
    {b1 {0.42 1} {0.42 1} {0.42 1} {2.0 1}}
    {b0 {0.42 1} {0.42 1} {0.42 1} {2.0 1}}
    {bt {0.42 1} {0.42 1} {0.42 1} {2.0 1}}
}
array set control {b7 {ref_b7 gnd7} b6 {ref_b6 gnd6} b5 {ref_b5 gnd5} b4 {ref_b4 gnd4}
    b3 {ref_b3 gnd3} b2 {ref_b2 gnd2} b1 {ref_b1 gnd1} b0 {ref_b0 gnd0} bt {vdd gnd8}}

# Set the sizes, in um
set strip_width 0.5
set strip_pitch 1.0
set row_pitch 5.0
set bar_low 0.45
set bar_high 0.75
set joiner_offset 0.4
set control_drop 3.5
set rail_width 1.0
set signal_rail_width 0.5
set tap_half 0.085
set ring_metal_half 0.145
set out build/layout

# Set where the generator draws: the finger pitch at l = 0.15 and 0.35 um, and
# how far the gate pads' li lies beyond the diffusion
set short_pitch 0.48
set long_pitch 0.64
set pad_low 0.195
set pad_high 0.405

# Set the columns: each device's first strip, then the rails
set ring_west 9.6
set drop_x 10.6
set ground_x 11.8
set input_n_x 14.2
set input_p_x 19.3
set ref_x 24.2
set vss_x [expr {$ground_x + $short_pitch}]
set trk_x 17.3
set vin_x 18.9
set trk_b_x 23.0
set vref_x [expr {$ref_x + $short_pitch}]
set well_west 17.9
set well_tap_west 18.35
set well_tap_east 29.6
set well_east 30.2
set vdd_x $well_tap_east
set ring_east 31.2
set edge_east [expr {$ring_east + $ring_metal_half}]
set ring_south 0.0
set first_row 44.6
set trk_y [expr {$first_row + 2.2}]
set trk_b_y [expr {$first_row + 1.5}]
set ring_north [expr {$first_row + 3.0}]

# Paint one rectangle, corners in any order
proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

# Drop a via from met2 to met1
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Drop a via from met3 to met2
proc via2 {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Drop a via from met4 to met3
proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Stack vias from met1 to met3
proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# Run a met2 line between two points
proc track {x1 x2 y} {
    rect m2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# Run a vertical met3 rail over the whole bank
proc rail {x width} {
    rect m3 [expr {$x - $width / 2.0}] $::ring_south [expr {$x + $width / 2.0}] $::ring_north
}

# Place a label on metal and make it a port
proc pin {name layer index x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name center $layer
    port make $index
}

# Place a generated device centred on a point
proc place {device name x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    set bounds [box values]
    set dx [expr {$x - [magic::i2u [expr {([lindex $bounds 0] + [lindex $bounds 2]) / 2.0}]]}]
    set dy [expr {$y - [magic::i2u [expr {([lindex $bounds 1] + [lindex $bounds 3]) / 2.0}]]}]
    move [expr {$dx < 0 ? "w" : "e"}] [format %.3fum [expr {abs($dx)}]]
    move [expr {$dy < 0 ? "s" : "n"}] [format %.3fum [expr {abs($dy)}]]
    select clear
}

# Draw one switch with its first strip at x and its diffusion's top edge at top.
# Even strips rise to the bit bar above, odd strips fall to a bar of their own
# below. Gate pads stay on li, joined by a bar above and below and a joiner
# east of the last strip, and the gate is taken up to met1 there.
# Returns the joiner's x, the lower bar's y and the gate's y.
proc transistor {device name x top width fingers length pitch} {
    global bar_low bar_high pad_low pad_high joiner_offset
    set span [expr {$fingers * $pitch}]
    set bottom [expr {$top - $width}]
    place $device $name [expr {$x + $span / 2.0}] [expr {$top - $width / 2.0}] \
        w $width l $length nf $fingers guard 0 viagate 0

    # Join the strips
    set lower [expr {$bottom - ($bar_low + $bar_high) / 2.0}]
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set strip_x [expr {$x + $strip * $pitch}]
        if {$strip % 2 == 0} {
            rect m1 [expr {$strip_x - 0.115}] $top [expr {$strip_x + 0.115}] [expr {$top + $bar_high}]
        } else {
            rect m1 [expr {$strip_x - 0.115}] [expr {$bottom - $bar_high}] [expr {$strip_x + 0.115}] $bottom
        }
    }
    set last_odd [expr {$x + ($fingers % 2 ? $fingers : $fingers - 1) * $pitch}]
    rect m1 [expr {$x + $pitch - 0.13}] [expr {$bottom - $bar_high}] [expr {$last_odd + 0.13}] [expr {$bottom - $bar_low}]

    # Join the gate pads
    set joiner [expr {$x + $span + $joiner_offset}]
    set first_gate [expr {$x + $pitch / 2.0 - 0.1}]
    rect li $first_gate [expr {$top + $pad_low}] [expr {$joiner + 0.085}] [expr {$top + $pad_high}]
    rect li $first_gate [expr {$bottom - $pad_high}] [expr {$joiner + 0.085}] [expr {$bottom - $pad_low}]
    rect li [expr {$joiner - 0.085}] [expr {$bottom - $pad_high}] [expr {$joiner + 0.085}] [expr {$top + $pad_high}]
    set gate_y [expr {$top - $width / 2.0}]
    rect mcon [expr {$joiner - 0.085}] [expr {$gate_y - 0.085}] [expr {$joiner + 0.085}] [expr {$gate_y + 0.085}]
    via1 $joiner $gate_y
    return [list $joiner $lower $gate_y]
}

# Draw one side of a tap ring or stripe, with met1 over it where asked
proc tap_side {tap contact x1 y1 x2 y2 metal} {
    set half $::tap_half
    set trim [expr {$half + 0.12}]
    rect $tap [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    rect li [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    if {$x2 > $x1} {
        rect $contact [expr {$x1 + $trim}] [expr {$y1 - $half}] [expr {$x2 - $trim}] [expr {$y2 + $half}]
    } else {
        rect $contact [expr {$x1 - $half}] [expr {$y1 + $trim}] [expr {$x2 + $half}] [expr {$y2 - $trim}]
    }
    if {$metal} {
        rect mcon [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
        set reach $::ring_metal_half
        rect m1 [expr {$x1 - $reach}] [expr {$y1 - $reach}] [expr {$x2 + $reach}] [expr {$y2 + $reach}]
    }
}

cellname rename (UNNAMED) bp_bank

# Draw the bit strips at the array's collector pitch, b7 westmost.
# In the level above the bank is placed with these strips on the array's
# collectors, so each bit joins its collector along their overlap and no route
# is drawn between them. Only met3 and met4 reach over the strips, because the
# array lands its met2 bit tracks on the collectors there.
set index 0
foreach entry $bits {
    set bit [lindex $entry 0]
    set strip($bit) [expr {$strip_width / 2.0 + $index * $strip_pitch}]
    rect m3 [expr {$strip($bit) - $strip_width / 2.0}] $ring_south [expr {$strip($bit) + $strip_width / 2.0}] $ring_north
    incr index
}

# Draw each bit as one row, b7 at the north.
# Every row has the same four columns, the same bars and the same rail taps,
# so each bit's wiring is alike and only its fingers differ.
set row 0
foreach entry $bits {
    lassign $entry bit ground input_n input_p reference
    lassign $control($bit) ref_net ground_net
    set top [expr {$first_row - $row * $row_pitch}]
    set bar_y [expr {$top + ($bar_low + $bar_high) / 2.0}]

    # Place the four devices
    lassign [transistor sky130_fd_pr__nfet_01v8 mn_$bit $ground_x $top {*}$ground 0.15 $short_pitch] \
        ground_gate ground_bar ground_gate_y
    lassign [transistor sky130_fd_pr__nfet_01v8_lvt mtn_$bit $input_n_x $top {*}$input_n 0.15 $short_pitch] \
        input_n_gate input_bar input_n_gate_y
    lassign [transistor sky130_fd_pr__pfet_01v8_lvt mtp_$bit $input_p_x $top {*}$input_p 0.35 $long_pitch] \
        input_p_gate input_bar input_p_gate_y
    lassign [transistor sky130_fd_pr__pfet_01v8_hvt mp_$bit $ref_x $top {*}$reference 0.15 $short_pitch] \
        ref_gate ref_bar ref_gate_y
    set ref_fingers [lindex $reference 1]

    # Run the bit bar across all four and bring the strip's branch down onto it
    set bar_east [expr {$ref_x + ($ref_fingers % 2 ? $ref_fingers - 1 : $ref_fingers) * $short_pitch + 0.13}]
    rect m1 [expr {$drop_x - 0.13}] [expr {$top + $bar_low}] $bar_east [expr {$top + $bar_high}]
    rect m4 [expr {$strip($bit) - 0.25}] [expr {$bar_y - 0.25}] [expr {$drop_x + 0.25}] [expr {$bar_y + 0.25}]
    via3 $strip($bit) $bar_y
    via3 $drop_x $bar_y
    stack $drop_x $bar_y

    # Join the input pair's far sides and take them to vin
    set input_p_odd [expr {$input_p_x + ([lindex $input_p 1] % 2 ? [lindex $input_p 1] : [lindex $input_p 1] - 1) * $long_pitch}]
    rect m1 [expr {$input_n_x + $short_pitch}] [expr {$input_bar - 0.15}] [expr {$input_p_odd + 0.13}] [expr {$input_bar + 0.15}]
    stack $vin_x $input_bar

    # Take the ground switch to vss and the vref switch to vref
    stack $vss_x $ground_bar
    stack $vref_x $ref_bar

    # Run the input gates to their rails
    track $input_n_gate $trk_x $input_n_gate_y
    via2 $trk_x $input_n_gate_y
    track $input_p_gate $trk_b_x $input_p_gate_y
    via2 $trk_b_x $input_p_gate_y

    # Run the trial gates east to the control edge, or tie bt's vref gate to vdd
    set ground_line [expr {$top - $control_drop}]
    rect m1 [expr {$ground_gate - 0.13}] $ground_line [expr {$ground_gate + 0.13}] $ground_gate_y
    via1 $ground_gate $ground_line
    track $ground_gate $edge_east $ground_line
    set control_pin($ground_net) $ground_line
    if {$ref_net eq "vdd"} {
        track $ref_gate $vdd_x $ref_gate_y
        via2 $vdd_x $ref_gate_y
    } else {
        track $ref_gate $edge_east $ref_gate_y
        set control_pin($ref_net) $ref_gate_y
    }

    # Tie the well's east stripe to vdd
    stack $vdd_x [expr {$top - 2.6}]
    incr row
}

# Draw the PMOS well in an n-tap ring.
# Only the east side carries met1, because every row's bit bar and vin bar
# cross the west side.
rect nwell $well_west [expr {$ring_south + 0.9}] $well_east [expr {$ring_north - 0.9}]
tap_side nsd nsc $well_tap_west [expr {$ring_south + 1.4}] $well_tap_west [expr {$ring_north - 1.4}] 0
tap_side nsd nsc $well_tap_east [expr {$ring_south + 1.4}] $well_tap_east [expr {$ring_north - 1.4}] 1
tap_side nsd nsc $well_tap_west [expr {$ring_south + 1.4}] $well_tap_east [expr {$ring_south + 1.4}] 0
tap_side nsd nsc $well_tap_west [expr {$ring_north - 1.4}] $well_tap_east [expr {$ring_north - 1.4}] 0

# Ring the bank with p-tap to vss
tap_side psd psc $ring_west $ring_south $ring_east $ring_south 1
tap_side psd psc $ring_west $ring_north $ring_east $ring_north 1
tap_side psd psc $ring_west $ring_south $ring_west $ring_north 1
tap_side psd psc $ring_east $ring_south $ring_east $ring_north 1

# Run the rails and tie vss to the ring
rail $vss_x $rail_width
rail $vin_x $rail_width
rail $vref_x $rail_width
rail $vdd_x $rail_width
rail $trk_x $signal_rail_width
rail $trk_b_x $signal_rail_width
stack $vss_x $ring_south
stack $vss_x $ring_north

# Bring trk and trk_b out to the control edge above the rows
track $trk_x $edge_east $trk_y
via2 $trk_x $trk_y
track $trk_b_x $edge_east $trk_b_y
via2 $trk_b_x $trk_b_y

# Label the ports: bits and rails at the north edge, controls on the east edge
# The control edge runs trk, trk_b, then each bit's ref_b and gnd from b7 down,
# in the order of the rows.
set index 1
foreach entry $bits {
    set bit [lindex $entry 0]
    pin $bit m3 $index [expr {$strip($bit) - $strip_width / 2.0}] [expr {$ring_north - 1.0}] \
        [expr {$strip($bit) + $strip_width / 2.0}] $ring_north
    incr index
}
foreach {name x width} [list vin $vin_x $rail_width vref $vref_x $rail_width] {
    pin $name m3 $index [expr {$x - $width / 2.0}] [expr {$ring_north - 1.0}] [expr {$x + $width / 2.0}] $ring_north
    incr index
}
set label_west [expr {$edge_east - 0.5}]
pin trk m2 $index $label_west [expr {$trk_y - 0.15}] $edge_east [expr {$trk_y + 0.15}]
incr index
pin trk_b m2 $index $label_west [expr {$trk_b_y - 0.15}] $edge_east [expr {$trk_b_y + 0.15}]
incr index
foreach name {ref_b7 ref_b6 ref_b5 ref_b4 ref_b3 ref_b2 ref_b1 ref_b0 gnd8 gnd7 gnd6 gnd5 gnd4 gnd3 gnd2 gnd1 gnd0} {
    set y $control_pin($name)
    pin $name m2 $index $label_west [expr {$y - 0.15}] $edge_east [expr {$y + 0.15}]
    incr index
}
pin vdd m3 $index [expr {$vdd_x - $rail_width / 2.0}] [expr {$ring_north - 1.0}] [expr {$vdd_x + $rail_width / 2.0}] $ring_north
incr index
pin vss m3 $index [expr {$vss_x - $rail_width / 2.0}] [expr {$ring_north - 1.0}] [expr {$vss_x + $rail_width / 2.0}] $ring_north

# Write the cell
select top cell
puts "bp_bank: bounding box [box values]"
file mkdir $out
cd $out
save bp_bank
gds write bp_bank
puts "bp_bank: wrote $out/bp_bank.mag and $out/bp_bank.gds"
quit -noprompt
