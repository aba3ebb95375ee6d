# Keep the kit cells of the RTL

# Connect the supplies first
# global_connect skips dont_touch instances, so their supply pins must be
# joined before the flag is set.
add_global_connection -net VDD -inst_pattern .* -pin_pattern {^(VPWR|VPB)$} -power
add_global_connection -net VSS -inst_pattern .* -pin_pattern {^(VGND|VNB)$} -ground
global_connect

# Index the instances by their unescaped names
set instances [dict create]
foreach inst [[ord::get_db_block] getInsts] {
  dict set instances [string map {\\ ""} [$inst getName]] $inst
}

# Set each cell and the nets that it drives dont_touch
set list_file [open $::env(HAND_CELLS)]
set count 0
foreach line [split [read $list_file] "\n"] {
  if {[llength $line] == 0} {
    continue
  }
  lassign $line name master
  if {![dict exists $instances $name]} {
    error "preserve: $name is missing after synthesis"
  }
  set inst [dict get $instances $name]
  if {[[$inst getMaster] getName] ne $master} {
    error "preserve: $name is [[$inst getMaster] getName], not $master"
  }
  $inst setDoNotTouch 1
  foreach term [$inst getITerms] {
    if {[$term isOutputSignal] && [$term getNet] ne "NULL"} {
      [$term getNet] setDoNotTouch 1
    }
  }
  incr count
}
close $list_file
if {$count == 0} {
  error "preserve: $::env(HAND_CELLS) lists no cells"
}
puts "preserve: $count kit cells and their output nets set dont_touch"
