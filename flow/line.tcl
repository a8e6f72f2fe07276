# ----------------------------------------------------------------------------
# line.tcl: wake delay line's cells and connections
# ----------------------------------------------------------------------------

read_db $::env(LINE_ODB)

proc line_cell {inst} {
  expr {[string match {g_line*.u_delay} [$inst getName]]
        || [string match {g_line*.u_clear} [$inst getName]]}
}

# Each line pin with the other line pins on its net
set rows {}
foreach inst [[ord::get_db_block] getInsts] {
  if {![line_cell $inst]} {
    continue
  }
  lappend rows "[$inst getName] [[$inst getMaster] getName]"
  foreach iterm [$inst getITerms] {
    set net [$iterm getNet]
    if {$net eq "NULL" || [$net getSigType] ne "SIGNAL"} {
      continue
    }
    set pin "[$inst getName]/[[$iterm getMTerm] getName]"
    set mates {}
    foreach other [$net getITerms] {
      if {$other ne $iterm && [line_cell [$other getInst]]} {
        lappend mates "[[$other getInst] getName]/[[$other getMTerm] getName]"
      }
    }
    lappend rows "$pin : [lsort $mates]"
  }
}

if {[llength $rows] == 0} {
  error "line: no delay-line cells in $::env(LINE_ODB)"
}

set listing [open $::env(LINE_LIST) w]
puts $listing [join [lsort $rows] "\n"]
close $listing
