# ----------------------------------------------------------------------------
# cells.tcl: every cell of the sequencer and its connections
# ----------------------------------------------------------------------------

read_db $::env(CELLS_ODB)

proc pin_name {iterm} {
  return "[[$iterm getInst] getName]/[[$iterm getMTerm] getName]"
}

# Function cells
# A cell with a signal pin is listed by name and master, and each signal pin
# with the ports and other pins on its net. A cell with supply pins alone
# (tap, fill, decap) is physical only.
set rows {}
foreach inst [[ord::get_db_block] getInsts] {
  set name   [$inst getName]
  set master [[$inst getMaster] getName]
  set signal_pins 0
  foreach iterm [$inst getITerms] {
    if {[[$iterm getMTerm] getSigType] in {POWER GROUND}} {
      set net [$iterm getNet]
      set kind [expr {$net eq "NULL" ? "open" : [$net getSigType]}]
      lappend rows "supply [pin_name $iterm] $kind"
      continue
    }
    incr signal_pins
    set net [$iterm getNet]
    if {$net eq "NULL"} {
      lappend rows "pin [pin_name $iterm] : open"
      continue
    }
    set mates {}
    foreach other [$net getITerms] {
      if {$other ne $iterm} {
        lappend mates [pin_name $other]
      }
    }
    foreach port [$net getBTerms] {
      lappend mates "port:[$port getName]"
    }
    lappend rows "pin [pin_name $iterm] : [lsort $mates]"
  }
  if {$signal_pins > 0} {
    lappend rows "cell $name $master"
  } else {
    lappend rows "physical $name $master"
  }
}

if {[llength $rows] == 0} {
  error "cells: no cells in $::env(CELLS_ODB)"
}

set listing [open $::env(CELLS_LIST) w]
puts $listing [join [lsort $rows] "\n"]
close $listing
