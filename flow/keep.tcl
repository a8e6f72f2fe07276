# ----------------------------------------------------------------------------
# keep.tcl: instantiated kit cells kept as synthesised
# ----------------------------------------------------------------------------

proc line_cell {inst} {
  expr {[string match {g_line*.u_delay} [$inst getName]]
        || [string match {g_line*.u_clear} [$inst getName]]}
}

# Kit cells of the RTL
# Without this the resizer removes the delay cells and the discharge and GCLK
# buffers as plain buffers, and upsizes some clears. The state register and
# the clock gate stay free, because the clock tree builder reconnects their
# clock pins and stops with ODB-0370 on a kept cell.
set delay_cells 0
set clear_cells 0
set other_cells 0
foreach inst [[ord::get_db_block] getInsts] {
  set name [$inst getName]
  if {[string match {g_line*.u_delay} $name]} {
    incr delay_cells
  } elseif {[string match {g_line*.u_clear} $name]} {
    incr clear_cells
  } elseif {[string match {u_*} $name] && $name ni {u_state u_clock_gate}} {
    incr other_cells
  } else {
    continue
  }
  $inst setDoNotTouch 1
}
if {$delay_cells == 0 || $delay_cells != $clear_cells} {
  error "keep: the line has $delay_cells delay and $clear_cells clear cells"
}

# Nets inside the line
# Only nets that touch line cells alone are kept: the resizer stops with
# ODB-0373 when it swaps the pins of a free cell on a kept net.
set line_nets 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] ne "SIGNAL" || [llength [$net getBTerms]] > 0} {
    continue
  }
  set iterms [$net getITerms]
  if {[llength $iterms] == 0} {
    continue
  }
  set inside 1
  foreach iterm $iterms {
    if {![line_cell [$iterm getInst]]} {
      set inside 0
      break
    }
  }
  if {$inside} {
    $net setDoNotTouch 1
    incr line_nets
  }
}
puts "keep: $delay_cells delay cells, $clear_cells clear cells, $other_cells other kit cells and $line_nets line nets"
