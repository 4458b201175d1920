# The macro's pin list (cells/pyrac.pins) for Tcl scripts: one dict a row, keyed by the list's
# columns.
set ::pyrac_pin_list [file normalize [file join [file dirname [info script]] .. cells pyrac.pins]]

proc pyrac_pins {} {
  set rows {}
  set list [open $::pyrac_pin_list]
  foreach line [split [read $list] "\n"] {
    set line [string trim [lindex [split $line "#"] 0]]
    if {$line eq ""} { continue }
    if {[llength $line] != 7} {
      close $list
      error "pinlist.tcl: not seven fields: $line"
    }
    lassign $line name direction use domain layer edge offset
    lappend rows [dict create name $name direction $direction use $use domain $domain layer $layer \
                    edge $edge offset $offset]
  }
  close $list
  return $rows
}
