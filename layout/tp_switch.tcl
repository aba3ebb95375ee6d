# tp_switch layout

# Set the sizes, in um
set length 0.15
set reset_width 4
set restart_width 8
set restart_fingers 2
set dummy_width 2
set dummy_x 2.0
set reset_x 3.4
set restart_x 6.1
set bus_half 0.2
set cap_y 0.6
set vcm_y -0.6
set tp_on_b_y 3.0
set tp_on_y -3.0
set vdd_y -4.1
set tie_y -3.55
set tie_x 4.35
set stack_x 0.9
set ring_west 0.0
set ring_east 8.3
set ring_south -4.8
set ring_north 4.0
set tap_half 0.085
set ring_metal_half 0.145
set via1_half 0.13
set out build/layout
set edge [expr {$ring_west - $ring_metal_half}]

# Set where the generator draws strips, gate pads and the n-tap ring at l = 0.15 um
set strip_offset 0.22
set finger_pitch 0.48
set pad_reach 0.275
set restart_pad_reach 0.32
set restart_pad_offset 0.24
set restart_tap_offset 1.05

# Paint one rectangle
proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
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

# Drop a via from met2 to a met1 strip
proc via1 {x y} {
    set half $::via1_half
    rect m1 [expr {$x - $half}] [expr {$y - $half - 0.03}] [expr {$x + $half}] [expr {$y + $half + 0.03}]
    rect m2 [expr {$x - $half}] [expr {$y - $half - 0.03}] [expr {$x + $half}] [expr {$y + $half + 0.03}]
    rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Run a met2 bus between two points
proc bus {x1 x2 y} {
    rect m2 $x1 [expr {$y - $::bus_half}] $x2 [expr {$y + $::bus_half}]
}

# Run met1 from a gate pad to a bus and drop a via there
proc gate_lead {x pad_y bus_y} {
    if {$bus_y > $pad_y} {
        rect m1 [expr {$x - 0.145}] [expr {$pad_y - 0.115}] [expr {$x + 0.145}] [expr {$bus_y + 0.16}]
    } else {
        rect m1 [expr {$x - 0.145}] [expr {$bus_y - 0.16}] [expr {$x + 0.145}] [expr {$pad_y + 0.115}]
    }
    via1 $x $bus_y
}

# Grow a gate pad that leads nowhere to the metal's minimum area
proc gate_stub {x pad_y direction} {
    set far [expr {$pad_y + $direction * 0.2}]
    rect m1 [expr {$x - 0.145}] [expr {min($pad_y, $far) - 0.115}] [expr {$x + 0.145}] [expr {max($pad_y, $far) + 0.115}]
}

# Draw one side of the p-tap guard ring with met1 over it
# The tap contacts stop short of the corners, because a tap must overlap its
# contact by 0.12 um in one direction.
proc ring_side {x1 y1 x2 y2} {
    set half $::tap_half
    set trim [expr {$half + 0.12}]
    set along_x [expr {$x2 > $x1}]
    rect psd [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    rect li [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    if {$along_x} {
        rect psc [expr {$x1 + $trim}] [expr {$y1 - $half}] [expr {$x2 - $trim}] [expr {$y2 + $half}]
    } else {
        rect psc [expr {$x1 - $half}] [expr {$y1 + $trim}] [expr {$x2 + $half}] [expr {$y2 - $trim}]
    }
    rect mcon [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    rect m1 [expr {$x1 - $::ring_metal_half}] [expr {$y1 - $::ring_metal_half}] [expr {$x2 + $::ring_metal_half}] [expr {$y2 + $::ring_metal_half}]
}
# Place a label on metal and make it a port
proc pin {name layer index x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name center $layer
    port make $index
}

cellname rename (UNNAMED) tp_switch

# Place the reset pair and the half-width dummy
# The dummy sits beside the reset drain, on the same capacitor bus, so the
# charge it takes back comes from the node that the reset injects into.
place sky130_fd_pr__nfet_01v8_lvt dummy $dummy_x 0 w $dummy_width l $length nf 1 guard 0
place sky130_fd_pr__nfet_01v8_lvt reset $reset_x 0 w $reset_width l $length nf 1 guard 0
place sky130_fd_pr__pfet_01v8 restart $restart_x 0 \
    w [expr {$restart_width / $restart_fingers}] l $length nf $restart_fingers guard 1

# Join the capacitor side: both dummy strips, the reset drain and the restart middle finger
bus $stack_x $restart_x $cap_y
foreach x [list [expr {$dummy_x - $strip_offset}] [expr {$dummy_x + $strip_offset}] \
    [expr {$reset_x - $strip_offset}] $restart_x] {
    via1 $x $cap_y
}

# Join the vcm side: the reset source and the restart outer fingers
bus $edge [expr {$restart_x + $finger_pitch}] $vcm_y
foreach x [list [expr {$reset_x + $strip_offset}] [expr {$restart_x - $finger_pitch}] [expr {$restart_x + $finger_pitch}]] {
    via1 $x $vcm_y
}

# Lift the capacitor side to met4 near the west edge
rect m2 [expr {$stack_x - 0.2}] [expr {$cap_y - $bus_half}] [expr {$stack_x + 0.2}] [expr {$cap_y + $bus_half}]
rect via2 [expr {$stack_x - 0.14}] [expr {$cap_y - 0.14}] [expr {$stack_x + 0.14}] [expr {$cap_y + 0.14}]
rect m3 [expr {$stack_x - 0.25}] [expr {$cap_y - 0.25}] [expr {$stack_x + 0.25}] [expr {$cap_y + 0.25}]
rect via3 [expr {$stack_x - 0.16}] [expr {$cap_y - 0.16}] [expr {$stack_x + 0.16}] [expr {$cap_y + 0.16}]
rect m4 $edge [expr {$cap_y - 0.3}] [expr {$stack_x + 0.3}] [expr {$cap_y + 0.3}]

# Drive the reset gate from the south bus
set pad_y [expr {$reset_width / 2.0 + $pad_reach}]
gate_lead $reset_x [expr {-$pad_y}] $tp_on_y
gate_stub $reset_x $pad_y 1
bus $edge $reset_x $tp_on_y

# Drive the dummy gate and both restart gates from the north bus
set dummy_pad_y [expr {$dummy_width / 2.0 + $pad_reach}]
gate_lead $dummy_x $dummy_pad_y $tp_on_b_y
gate_stub $dummy_x [expr {-$dummy_pad_y}] -1
set restart_pad_y [expr {$restart_width / $restart_fingers / 2.0 + $restart_pad_reach}]
gate_lead [expr {$restart_x + $restart_pad_offset}] $restart_pad_y $tp_on_b_y
bus $edge [expr {$restart_x + $restart_pad_offset}] $tp_on_b_y

# Tie the restart device's south gate pad round to the north bus on met1
set south_pad_x [expr {$restart_x - $restart_pad_offset}]
rect m1 [expr {$south_pad_x - 0.145}] [expr {$tie_y - 0.13}] [expr {$south_pad_x + 0.145}] [expr {-$restart_pad_y + 0.115}]
rect m1 [expr {$tie_x - 0.13}] [expr {$tie_y - 0.13}] [expr {$south_pad_x + 0.145}] [expr {$tie_y + 0.13}]
rect m1 [expr {$tie_x - 0.13}] [expr {$tie_y - 0.13}] [expr {$tie_x + 0.13}] [expr {$tp_on_b_y + 0.16}]
via1 $tie_x $tp_on_b_y

# Tap the n-well ring to vdd on its east side
set tap_x [expr {$restart_x + $restart_tap_offset}]
rect mcon [expr {$tap_x - 0.085}] -2.5 [expr {$tap_x + 0.085}] 2.5
rect m1 [expr {$tap_x - 0.13}] [expr {$vdd_y - 0.16}] [expr {$tap_x + 0.13}] 2.56
via1 $tap_x $vdd_y
bus $edge $tap_x $vdd_y

# Ring the cell with p-tap to vss
ring_side $ring_west $ring_south $ring_east $ring_south
ring_side $ring_west $ring_north $ring_east $ring_north
ring_side $ring_west $ring_south $ring_west $ring_north
ring_side $ring_east $ring_south $ring_east $ring_north

# Label the ports along the west edge
# A copy mirrored about a vertical axis keeps the same order from north to south.
set reach [expr {$ring_west + $ring_metal_half}]
pin cap m4 1 $edge [expr {$cap_y - 0.3}] $reach [expr {$cap_y + 0.3}]
pin vcm m2 2 $edge [expr {$vcm_y - $bus_half}] $reach [expr {$vcm_y + $bus_half}]
pin tp_on m2 3 $edge [expr {$tp_on_y - $bus_half}] $reach [expr {$tp_on_y + $bus_half}]
pin tp_on_b m2 4 $edge [expr {$tp_on_b_y - $bus_half}] $reach [expr {$tp_on_b_y + $bus_half}]
pin vdd m2 5 $edge [expr {$vdd_y - $bus_half}] $reach [expr {$vdd_y + $bus_half}]
pin vss m1 6 $edge 1.6 $reach 2.2

# Write the cell
select top cell
puts "tp_switch: bounding box [box values]"
file mkdir $out
cd $out
gds write tp_switch
puts "tp_switch: wrote $out/tp_switch.gds"
quit -noprompt
