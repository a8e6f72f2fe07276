# ----------------------------------------------------------------------------
# keep.tcl: every synthesised cell and net kept
# ----------------------------------------------------------------------------

# Kit rails first
# global_connect skips a dont_touch cell (ODB-0383), so the rails are joined
# here, before any cell is kept, and the grid's own pass leaves them as they are.
add_global_connection -net VDD -inst_pattern {.*} -pin_pattern {^(VPWR|VPB)$} -power
add_global_connection -net VSS -inst_pattern {.*} -pin_pattern {^(VGND|VNB)$} -ground
global_connect

# Cells and signal nets
set cells 0
foreach inst [[ord::get_db_block] getInsts] {
  $inst setDoNotTouch 1
  incr cells
}

set nets 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {SIGNAL CLOCK}} {
    $net setDoNotTouch 1
    incr nets
  }
}

if {$cells == 0} {
  error "keep: the synthesised netlist has no cells"
}
puts "keep: $cells cells and $nets nets"
