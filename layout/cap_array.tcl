# cap_array layout

# Set the sizes, in um
set pitch 5.5
set grid 18
set capm_half 1.5
set plate_half 1.9
set contact_half 1.2
set pad_half 1.25
set stub_half 0.3
set rail_half 0.3
set track_width 0.14
set track_pitch 0.35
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
set bits {b7 b6 b5 b4 b3 b2 b1 b0 bt}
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

# Place a label on metal and make it a port
proc pin {name layer index x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name center $layer
    port make $index
}

# Find the centre of a grid cell
proc centre {index} {
    return [expr {$index * $::pitch}]
}

# Rank a cell in an 8 x 8 ordered-dither matrix
proc dither_rank {x y} {
    set rank 0
    for {set level 0} {$level < 3} {incr level} {
        set shift [expr {2 * (2 - $level)}]
        set rank [expr {$rank | ((((($x ^ $y) >> $level) & 1) << ($shift + 1)) | ((($y >> $level) & 1) << $shift))}]
    }
    return $rank
}

# Assign an active unit's bit, mirrored into all four quadrants about the centre.
# The four centre cells go to b1 on one diagonal and to b0 and bt on the other.
proc unit_bit {column row} {
    set east [expr {$column >= 8}]
    set north [expr {$row >= 8}]
    set x [expr {$east ? $column - 8 : 7 - $column}]
    set y [expr {$north ? $row - 8 : 7 - $row}]
    set rank [dither_rank $x $y]
    if {$rank == 0} {
        if {$east == $north} {return b1}
        return [expr {$north ? "b0" : "bt"}]
    }
    set bit 2
    while {$rank >= (1 << ($bit - 1))} {incr bit}
    return b$bit
}

# Check the assignment before drawing
array set count {}
foreach bit $bits {set count($bit) 0}
for {set row 0} {$row < 16} {incr row} {
    for {set column 0} {$column < 16} {incr column} {
        set bit [unit_bit $column $row]
        set assigned($column,$row) $bit
        incr count($bit)
    }
}
foreach bit $bits expected {128 64 32 16 8 4 2 1 1} {
    puts "cap_array: $bit has $count($bit) units"
    if {$count($bit) != $expected} {
        puts stderr "cap_array: $bit needs $expected units"
        exit 1
    }
}

cellname rename (UNNAMED) cap_array

set first [centre 0]
set last [centre [expr {$grid - 1}]]
set ring_low [expr {$first - $plate_half - $tie_reach}]
set ring_high [expr {$last + $plate_half + $tie_reach}]

# Draw the dummy ring's bottom plate as one met3 frame
rect m3 $ring_low $ring_low $ring_high [expr {$first + $plate_half}]
rect m3 $ring_low [expr {$last - $plate_half}] $ring_high $ring_high
rect m3 $ring_low $ring_low [expr {$first + $plate_half}] $ring_high
rect m3 [expr {$last - $plate_half}] $ring_low $ring_high $ring_high

# Draw every unit with its top-plate pad
for {set row 0} {$row < $grid} {incr row} {
    for {set column 0} {$column < $grid} {incr column} {
        set x [centre $column]
        set y [centre $row]
        rect m3 [expr {$x - $plate_half}] [expr {$y - $plate_half}] [expr {$x + $plate_half}] [expr {$y + $plate_half}]
        rect mimcap [expr {$x - $capm_half}] [expr {$y - $capm_half}] [expr {$x + $capm_half}] [expr {$y + $capm_half}]
        rect m4 [expr {$x - $pad_half}] [expr {$y - $pad_half}] [expr {$x + $pad_half}] [expr {$y + $pad_half}]
        rect mimcc [expr {$x - $contact_half}] [expr {$y - $contact_half}] [expr {$x + $contact_half}] [expr {$y + $contact_half}]
    }
}

# Tie each dummy's top plate down to the ring, outwards
proc tie {column row dx dy} {
    set x [centre $column]
    set y [centre $row]
    set reach [expr {$::plate_half + $::tie_offset}]
    set via_x [expr {$x + $dx * $reach}]
    set via_y [expr {$y + $dy * $reach}]
    set end_x [expr {$via_x + $dx * 0.3}]
    set end_y [expr {$via_y + $dy * 0.3}]
    set wide_x [expr {$dx == 0 ? $::stub_half : 0}]
    set wide_y [expr {$dy == 0 ? $::stub_half : 0}]
    rect m4 [expr {min($x, $end_x) - $wide_x}] [expr {min($y, $end_y) - $wide_y}] \
        [expr {max($x, $end_x) + $wide_x}] [expr {max($y, $end_y) + $wide_y}]
    rect via3 [expr {$via_x - $::tie_half}] [expr {$via_y - $::tie_half}] \
        [expr {$via_x + $::tie_half}] [expr {$via_y + $::tie_half}]
}
set edge [expr {$grid - 1}]
for {set index 0} {$index < $grid} {incr index} {
    tie $index 0 0 -1
    tie $index $edge 0 1
    if {$index > 0 && $index < $edge} {
        tie 0 $index -1 0
        tie $edge $index 1 0
    }
}

# Run a top-plate rail in every row gap, joined by a spine on the left
set spine_high [expr {$ring_low - $spine_gap}]
set spine_low [expr {$spine_high - $spine_width}]
for {set gap 0} {$gap < $grid - 1} {incr gap} {
    set y [expr {[centre $gap] + $pitch / 2.0}]
    rect m4 $spine_low [expr {$y - $rail_half}] [expr {$last + $plate_half}] [expr {$y + $rail_half}]
}
set rail_bottom [expr {$pitch / 2.0 - $rail_half}]
set rail_top [expr {[centre [expr {$grid - 2}]] + $pitch / 2.0 + $rail_half}]
rect m4 $spine_low $rail_bottom $spine_high $rail_top

# Join every active pad to the rail above with the same stub
for {set row 1} {$row < $grid - 1} {incr row} {
    for {set column 1} {$column < $grid - 1} {incr column} {
        set x [centre $column]
        set y [centre $row]
        rect m4 [expr {$x - $stub_half}] [expr {$y + $pad_half - 0.05}] [expr {$x + $stub_half}] [expr {$y + $pitch / 2.0}]
    }
}

# Draw the bit line collectors on met3, right of the ring
set collector_start [expr {$ring_high + $collector_gap}]
foreach bit $bits {
    set index [lsearch $bits $bit]
    set x [expr {$collector_start + $collector_width / 2.0 + $index * $collector_pitch}]
    set collector($bit) $x
    rect m3 [expr {$x - $collector_width / 2.0}] [expr {[centre 1] - $plate_half}] [expr {$x + $collector_width / 2.0}] $ring_high
}

# Tap each bottom plate onto its bit's met2 track under the row.
# Keep the tracks narrow and central, away from the rails, because what a track
# picks up from the top plate does not scale with the units on its bit.
for {set row 0} {$row < 16} {incr row} {
    set y [centre [expr {$row + 1}]]
    array unset leftmost
    for {set column 0} {$column < 16} {incr column} {
        set bit $assigned($column,$row)
        set x [centre [expr {$column + 1}]]
        set track [expr {$y - 4 * $track_pitch + [lsearch $bits $bit] * $track_pitch}]
        set tab_low [expr {$x - $plate_half - $tab_length}]
        set via [expr {$tab_low + $tab_length / 2.0}]
        rect m3 $tab_low [expr {$track - $track_pitch / 2.0}] [expr {$x - $plate_half}] [expr {$track + $track_pitch / 2.0}]
        landing $via $track
        if {![info exists leftmost($bit)]} {set leftmost($bit) $via}
    }
    foreach bit [array names leftmost] {
        set track [expr {$y - 4 * $track_pitch + [lsearch $bits $bit] * $track_pitch}]
        set x $collector($bit)
        rect m2 [expr {$leftmost($bit) - $via2_half - 0.1}] [expr {$track - $track_width / 2.0}] [expr {$x + $via2_half + 0.1}] [expr {$track + $track_width / 2.0}]
        landing $x $track
    }
}

# Label the ports
set label_low [expr {$ring_high - 1.0}]
pin top m4 1 $spine_low [expr {$rail_top - 1.0}] $spine_high $rail_top
foreach bit $bits {
    set x $collector($bit)
    pin $bit m3 [expr {[lsearch $bits $bit] + 2}] [expr {$x - $collector_width / 2.0}] $label_low [expr {$x + $collector_width / 2.0}] $ring_high
}
pin vss m3 11 $ring_low [expr {$ring_high - $tie_reach}] [expr {$ring_low + $tie_reach}] $ring_high

# Write the cell
select top cell
puts "cap_array: bounding box [box values]"
file mkdir $out
cd $out
save cap_array
gds write cap_array
puts "cap_array: wrote $out/cap_array.mag and $out/cap_array.gds"
quit -noprompt
