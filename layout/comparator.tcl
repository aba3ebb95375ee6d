# comparator layout

# Set the rows and columns, in um from the axis
# Neighbours in a row keep at least 0.63 um of field between their diffusions,
# so that the implants that each generated device carries stay 0.38 um apart.
set pair_y 7.4
set pair_pitch 2.3
set tail_y 1.6
set nmos_y 13.4
set pmos_y 20.5
set latch_u 2.3
set riser_u 4.6
set reset_l_u 0.75
set reset_x_u 3.85
set set_u 5.3
set hold_u 6.7
set gate_u 2.55
set above_u 5.95
set well_u 7.35
set ring_inner 7.7
set ring_outer 8.4
set ring_width [expr {$ring_outer - $ring_inner}]
set top_y 23.6
set rail_y 22.0
set out build/layout

# Set the tracks
array set track {
    inp 3.2 inn 3.9
    shield_a0 10.5 xp 11.1 xn 11.7 shield_a3 12.3
    shield_b0 14.9 lp 15.6 ln 16.3 shield_b3 17.0 above 17.7 above_b 18.4 shield_b6 19.1
}

# Set the offsets inside the generated devices, from the channel centre:
# each source or drain strip's centre, the near edge of each gate contact's
# met1 pad, and the middle of the reset PMOS's pad, where the clock runs
array set strip {pair 0.645 latch 0.395 small 0.22}
array set pad_edge {latch_n 0.66 small_n 0.37 latch_p 0.705 small_p 0.415 pair 2.66}
set clk_y [expr {$pmos_y - 0.57}]

cellname rename (UNNAMED) comparator

# Find the internal units in one um
box values 0 0 1um 1um
set per_um [lindex [box values] 2]

# Paint one rectangle, corners in any order
proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

# Paint one rectangle on the side in use, at distances from the axis
proc side_rect {layer u1 y1 u2 y2} {
    rect $layer [expr {$::side * $u1}] $y1 [expr {$::side * $u2}] $y2
}

# Drop a via from met2 to met1
proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Drop a via from met3 to met2
proc via2 {x y} {
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Drop a stack from met3 to met1
proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# Run a horizontal track between two points
proc track_m2 {x1 x2 y} {
    rect m2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}
proc track_m3 {x1 x2 y} {
    rect m3 $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
}

# Place a label on metal and make it a port
proc pin {name layer index x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name center $layer
    port make $index
}

# Place a kit device with its channel centred on x, y.
# With one gate contact the generated cell is centred on its drawn extent,
# so the channel sits off that centre, and the nwell of a PMOS adds to it.
proc device {name type x y contact args} {
    if {$contact eq "top"} {
        set pads {topc 1 botc 0}
    } else {
        set pads {topc 0 botc 1}
    }
    box values 0 0 0 0
    magic::gencell sky130::$type $name nf 1 guard 0 {*}$pads {*}$args
    set shift [expr {[string match *pfet* $type] ? 0.095 : 0.155}]
    if {$contact eq "top"} {set shift [expr {-$shift}]}
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set width [expr {double($x2 - $x1) / $::per_um}]
    set height [expr {double($y2 - $y1) / $::per_um}]
    move to [format %.3fum [expr {$x - $width / 2.0}]] [format %.3fum [expr {$y - $shift - $height / 2.0}]]
    select clear
}

# Draw one half of the latch, mirrored about the axis so that xp, xn, lp and ln
# see equal wiring. own is the half's own side (p or n), other the opposite one.
proc half {side own other} {
    set ::side $side
    global track pmos_y nmos_y latch_u riser_u reset_l_u reset_x_u set_u hold_u gate_u above_u clk_y strip pad_edge
    set out(p) above
    set out(n) above_b

    # Place the latch, the resets and the NAND's devices
    set small {w 0.42 l 0.15}
    device latch_n$own sky130_fd_pr__nfet_01v8 [expr {$side * $latch_u}] $nmos_y top w 1 l 0.5
    device latch_p$own sky130_fd_pr__pfet_01v8 [expr {$side * $latch_u}] $pmos_y bottom w 1 l 0.5
    device reset_l$own sky130_fd_pr__pfet_01v8 [expr {$side * $reset_l_u}] $pmos_y bottom w 0.5 l 0.15
    device reset_x$own sky130_fd_pr__pfet_01v8 [expr {$side * $reset_x_u}] $pmos_y bottom w 0.5 l 0.15
    device nand_n1$own sky130_fd_pr__nfet_01v8 [expr {$side * $set_u}] $nmos_y top {*}$small
    device nand_n2$own sky130_fd_pr__nfet_01v8 [expr {$side * $hold_u}] $nmos_y top {*}$small
    device nand_p1$own sky130_fd_pr__pfet_01v8 [expr {$side * $set_u}] $pmos_y bottom {*}$small
    device nand_p2$own sky130_fd_pr__pfet_01v8 [expr {$side * $hold_u}] $pmos_y bottom {*}$small

    # Join the latch source to the riser from the pair's drains.
    # Both risers start below both drain tracks and cross them, so that x$own
    # and x$other see the same wiring.
    set inner_strip [expr {$latch_u - $strip(latch)}]
    set outer_strip [expr {$latch_u + $strip(latch)}]
    side_rect m1 [expr {$outer_strip - 0.115}] [expr {$nmos_y - 0.15}] [expr {$riser_u + 0.115}] [expr {$nmos_y + 0.15}]
    set riser_top [expr {$clk_y - 0.455}]
    side_rect m1 [expr {$riser_u - 0.115}] [expr {$track(xp) - 0.16}] [expr {$riser_u + 0.115}] $riser_top
    via1 [expr {$side * $riser_u}] $track(x$own)

    # Lift the riser onto met2 and into the reset's drain
    set lift [expr {$riser_top - 0.16}]
    set reset_drain [expr {$reset_x_u - $strip(small)}]
    via1 [expr {$side * $riser_u}] $lift
    side_rect m2 [expr {$reset_drain - 0.13}] [expr {$lift - 0.16}] [expr {$riser_u + 0.16}] [expr {$lift + 0.16}]
    side_rect m2 [expr {$reset_drain - 0.13}] $lift [expr {$reset_drain + 0.13}] $pmos_y
    via1 [expr {$side * $reset_drain}] $pmos_y

    # Join the latch drains on met2 and the precharge drain on met1
    via1 [expr {$side * $inner_strip}] $nmos_y
    via1 [expr {$side * $inner_strip}] $pmos_y
    side_rect m2 [expr {$inner_strip - 0.13}] $nmos_y [expr {$inner_strip + 0.13}] $pmos_y
    via2 [expr {$side * $inner_strip}] $track(l$own)
    side_rect m1 [expr {$reset_l_u + $strip(small) - 0.115}] [expr {$pmos_y - 0.1}] [expr {$inner_strip + 0.115}] [expr {$pmos_y + 0.1}]

    # Run the latch gate from the NMOS contact to the PMOS contact, onto the opposite track
    side_rect m1 [expr {$latch_u - 0.15}] [expr {$nmos_y + $pad_edge(latch_n)}] [expr {$latch_u + 0.15}] [expr {$pmos_y - $pad_edge(latch_p)}]
    stack [expr {$side * $gate_u}] $track(l$other)

    # Run each NAND gate the same way, the first onto the own track and the second onto the opposite output
    side_rect m1 [expr {$set_u - 0.15}] [expr {$nmos_y + $pad_edge(small_n)}] [expr {$set_u + 0.15}] [expr {$pmos_y - $pad_edge(small_p)}]
    stack [expr {$side * ($set_u + 0.25)}] $track(l$own)
    side_rect m1 [expr {$hold_u - 0.15}] [expr {$nmos_y + $pad_edge(small_n)}] [expr {$hold_u + 0.15}] [expr {$pmos_y - $pad_edge(small_p)}]
    stack [expr {$side * ($hold_u - 0.25)}] $track($out($other))

    # Join the NAND's NMOS stack and tie its foot down to the shield
    set foot [expr {$set_u - $strip(small)}]
    side_rect m1 [expr {$set_u + $strip(small) - 0.115}] [expr {$nmos_y - 0.1}] [expr {$hold_u - $strip(small) + 0.115}] [expr {$nmos_y + 0.1}]
    side_rect m1 [expr {$foot - 0.115}] [expr {$track(shield_a3) - 0.16}] [expr {$foot + 0.115}] $nmos_y
    via1 [expr {$side * $foot}] $track(shield_a3)

    # Join the NAND's PMOS drains and its NMOS drain on the output tracks.
    # Both columns cross both output tracks, as on the other side.
    side_rect m1 [expr {$set_u + $strip(small) - 0.115}] [expr {$pmos_y - 0.1}] [expr {$hold_u - $strip(small) + 0.115}] [expr {$pmos_y + 0.1}]
    via1 [expr {$side * $above_u}] $pmos_y
    side_rect m2 [expr {$above_u - 0.13}] [expr {$track(above) - 0.19}] [expr {$above_u + 0.13}] $pmos_y
    via2 [expr {$side * $above_u}] $track($out($own))
    set drain [expr {$hold_u + $strip(small)}]
    via1 [expr {$side * $drain}] $nmos_y
    side_rect m2 [expr {$drain - 0.13}] $nmos_y [expr {$drain + 0.13}] [expr {$track(above_b) + 0.19}]
    via2 [expr {$side * $drain}] $track($out($own))

    # Tie the PMOS sources up to the rail
    foreach source [list [expr {$reset_l_u - $strip(small)}] [expr {$latch_u + $strip(latch)}] \
            [expr {$reset_x_u + $strip(small)}] [expr {$set_u - $strip(small)}] [expr {$hold_u + $strip(small)}]] {
        side_rect m1 [expr {$source - 0.115}] $pmos_y [expr {$source + 0.115}] $::rail_y
    }

    # Feed the clock to both resets
    side_rect m1 0 [expr {$clk_y - 0.115}] [expr {$reset_l_u + 0.145}] [expr {$clk_y + 0.115}]
    side_rect m1 [expr {$reset_x_u - 0.145}] [expr {$clk_y - 0.115}] [expr {$reset_x_u + 0.59}] [expr {$clk_y + 0.115}]
    stack [expr {$side * ($reset_x_u + 0.43)}] $clk_y
}

# Place the input pair in one row, A B B A between dummies.
# Each input is split in halves placed about the axis (common centroid), and
# the dummies give both outer halves the same neighbours as the inner ones.
set pair_length 5
foreach {name u} {dummy_left -2.5 inp_left -1.5 inn_left -0.5 inn_right 0.5 inp_right 1.5 dummy_right 2.5} {
    device $name sky130_fd_pr__nfet_01v8_lvt [expr {$u * $pair_pitch}] $pair_y bottom w $pair_length l 1
}

# Place the tail device on the axis
device tail sky130_fd_pr__nfet_01v8 0 $tail_y top w 1 l 0.5

# Draw both halves of the latch
half -1 p n
half 1 n p

puts "comparator: devices placed"

# Tie each dummy's gate, drain and source together and out to the ring
set pad_low [expr {$pair_y - $pad_edge(pair) - 0.23}]
set row_low [expr {$pair_y - $pair_length / 2.0}]
set row_high [expr {$pair_y + $pair_length / 2.0}]
foreach side {-1 1} {
    set ::side $side
    set centre [expr {2.5 * $pair_pitch}]
    side_rect m1 [expr {$centre - 0.76}] $pad_low [expr {$centre + 0.76}] $row_low
    side_rect m1 [expr {$centre + 0.53}] [expr {$pair_y - 0.15}] $ring_inner [expr {$pair_y + 0.15}]
}

# Join the pair's sources on met2 and drop the tail to its device
set tail_track [expr {$pair_y - 1.5}]
set source_inner [expr {0.5 * $pair_pitch - $strip(pair)}]
set source_outer [expr {1.5 * $pair_pitch + $strip(pair)}]
track_m2 [expr {-$source_outer - 0.16}] [expr {$source_outer + 0.16}] $tail_track
foreach u [list $source_inner $source_outer] {
    via1 [expr {-$u}] $tail_track
    via1 $u $tail_track
}
via1 $strip(latch) $tail_y
rect m2 [expr {$strip(latch) - 0.13}] $tail_y [expr {$strip(latch) + 0.13}] $tail_track
rect m1 [expr {-$strip(latch) - 0.115}] [expr {$ring_width / 2.0}] [expr {-$strip(latch) + 0.115}] $tail_y

# Bring each input's gates down to its track
set gate_via [expr {$pair_y - $pad_edge(pair) - 0.17}]
foreach {net u} [list inn [expr {0.5 * $pair_pitch}] inp [expr {1.5 * $pair_pitch}]] {
    foreach x [list [expr {-$u}] $u] {
        via1 $x $gate_via
        rect m2 [expr {$x - 0.13}] $track($net) [expr {$x + 0.13}] $gate_via
        via2 $x $track($net)
    }
}
track_m3 -$ring_outer [expr {1.5 * $pair_pitch + 0.19}] $track(inp)
track_m3 [expr {-0.5 * $pair_pitch - 0.19}] $ring_outer $track(inn)

# Run the pair's drains up across both drain tracks.
# Every drain and both risers cross both tracks, so xp and xn see the same wiring.
# The sources run up alongside, so that each drain has the other drain on one
# side and the tail on the other, which also screens the clock on the axis.
foreach {net u} [list xp [expr {1.5 * $pair_pitch - $strip(pair)}] xn [expr {0.5 * $pair_pitch + $strip(pair)}] \
        tail $source_inner tail $source_outer] {
    foreach x [list [expr {-$u}] $u] {
        rect m1 [expr {$x - 0.115}] $row_high [expr {$x + 0.115}] [expr {$track(xn) + 0.16}]
        if {$net ne "tail"} {via1 $x $track($net)}
    }
}
foreach net {xp xn} {
    track_m2 [expr {-$riser_u - 0.3}] [expr {$riser_u + 0.3}] $track($net)
}

# Run the shields full width and tie them to the ring
foreach net {shield_a0 shield_a3} {
    track_m2 -$ring_outer $ring_outer $track($net)
    foreach x [list [expr {-$ring_inner - 0.35}] [expr {$ring_inner + 0.35}]] {
        via1 $x $track($net)
    }
}
foreach net {shield_b0 shield_b3 shield_b6} {
    track_m3 -$ring_outer $ring_outer $track($net)
    foreach x [list [expr {-$ring_inner - 0.35}] [expr {$ring_inner + 0.35}]] {
        stack $x $track($net)
    }
}

# Run the latch and output tracks
set latch_span [expr {$set_u + 0.25 + 0.3}]
foreach net {lp ln} {
    track_m3 -$latch_span $latch_span $track($net)
}
foreach net {above above_b} {
    track_m3 -$ring_outer $ring_outer $track($net)
}

# Run the clock up the axis from the tail gate to the resets and out at the top
set clk_span [expr {$reset_x_u + 0.43 + 0.2}]
rect m1 -0.1 [expr {$tail_y + $pad_edge(latch_n)}] 0.1 $clk_y
stack 0 $clk_y
track_m3 -$clk_span $clk_span $clk_y
rect m2 -0.13 $clk_y 0.13 $top_y

# Draw the n-well over the PMOS row with its tap rail
set well_low [expr {$pmos_y - 1.1}]
set rail_u [expr {$well_u - 0.45}]
rect nwell -$well_u $well_low $well_u [expr {$rail_y + 0.6}]
rect ntap -$rail_u [expr {$rail_y - 0.3}] $rail_u [expr {$rail_y + 0.3}]
rect li [expr {-$rail_u + 0.05}] [expr {$rail_y - 0.2}] [expr {$rail_u - 0.05}] [expr {$rail_y + 0.2}]
rect nsc [expr {-$rail_u + 0.15}] [expr {$rail_y - 0.15}] [expr {$rail_u - 0.15}] [expr {$rail_y + 0.15}]
rect mcon [expr {-$rail_u + 0.15}] [expr {$rail_y - 0.15}] [expr {$rail_u - 0.15}] [expr {$rail_y + 0.15}]
rect m1 -$rail_u [expr {$rail_y - 0.3}] $rail_u [expr {$rail_y + 0.3}]

# Draw the guard ring as a p-tap frame tied to vss
set ring_top [expr {$top_y - $ring_width}]
foreach {x1 y1 x2 y2} [list -$ring_outer 0 $ring_outer $ring_width \
        -$ring_outer $ring_top $ring_outer $top_y \
        -$ring_outer 0 -$ring_inner $top_y \
        $ring_inner 0 $ring_outer $top_y] {
    rect ptap $x1 $y1 $x2 $y2
    rect li [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect psc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect m1 $x1 $y1 $x2 $y2
}

# Label the ports
set edge_in [expr {-$ring_outer + 0.4}]
pin inp m3 1 -$ring_outer [expr {$track(inp) - 0.17}] $edge_in [expr {$track(inp) + 0.17}]
pin inn m3 2 [expr {-$edge_in}] [expr {$track(inn) - 0.17}] $ring_outer [expr {$track(inn) + 0.17}]
pin clk m2 3 -0.13 [expr {$top_y - 0.4}] 0.13 $top_y
pin above m3 4 -$ring_outer [expr {$track(above) - 0.17}] $edge_in [expr {$track(above) + 0.17}]
pin above_b m3 5 [expr {-$edge_in}] [expr {$track(above_b) - 0.17}] $ring_outer [expr {$track(above_b) + 0.17}]
pin vdd m1 6 [expr {-$rail_u + 0.2}] [expr {$rail_y - 0.3}] [expr {-$rail_u + 0.6}] [expr {$rail_y + 0.3}]
pin vss m1 7 -0.4 0 0.4 $ring_width

# Write the cell
select top cell
puts "comparator: bounding box [box values]"
file mkdir $out
cd $out
gds write comparator
puts "comparator: wrote $out/comparator.gds"
quit -noprompt
