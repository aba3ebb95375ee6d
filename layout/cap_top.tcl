# cap_top layout

# Set the sizes, in um
set width 18
set length 19
set contact_cover +6
set label_half 0.5
set out build/layout

# Paint one rectangle
proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Place a label on metal and make it a port
proc pin {name layer index x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name center $layer
    port make $index
}

cellname rename (UNNAMED) cap_top

# Place the capacitor with its top-plate contacts and bottom-plate tap
# The top plate and the hold node each carry this cell, so they match. Its
# contacts and met4 are one strip about 1 um wide along the west edge, because
# Magic counts met4 over met3 as wiring capacitance even where the capm lies
# between them, and met4 over the whole plate would add about 4% to both.
# Nothing else is drawn on met4 or met5 over the capacitor.
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 ctop w $width l $length ccov $contact_cover
select cell ctop
set bounds [box values]
set west [magic::i2u [lindex $bounds 0]]
set south [magic::i2u [lindex $bounds 1]]
set middle [expr {($south + [magic::i2u [lindex $bounds 3]]) / 2.0}]
select clear

# Label the top plate on met4 at the west edge
# The capacitor's met3 reaches 0.2 um past its capm and the top plate's met4
# stops 0.2 um inside it.
set plate_west [expr {$west + 0.395}]
rect m4 $plate_west [expr {$middle - $label_half}] [expr {$plate_west + 2 * $label_half}] [expr {$middle + $label_half}]
pin cap m4 1 $plate_west [expr {$middle - $label_half}] [expr {$plate_west + 2 * $label_half}] [expr {$middle + $label_half}]

# Label the bottom plate on met3 along the south edge, outside the capm
rect m3 $west $south [expr {$west + 2 * $label_half}] [expr {$south + 0.2}]
pin vss m3 2 $west $south [expr {$west + 2 * $label_half}] [expr {$south + 0.2}]

# Write the cell
select top cell
puts "cap_top: bounding box [box values]"
file mkdir $out
cd $out
gds write cap_top
puts "cap_top: wrote $out/cap_top.gds"
quit -noprompt
