# The macro's placement (MACRO_PLACEMENT_TCL, sourced at the flow's macro placement): the one
# instance of pyrac, unrotated (R0) with its origin at PYRAC_MACRO_ORIGIN, which must lie on the
# macro's 3.36 um placement grid (a multiple of the stock 0.42 um Metal2 and 0.48 um Metal3 pitches
# from the die's origin), so that every signal pin's centre falls on a track (PYRAC datasheet,
# Integration). Placed here, the macro is fixed, and the flow's macro placer has nothing to move.
set pyrac_grid 3.36
set pyrac_macros {}
foreach inst [[ord::get_db_block] getInsts] {
  if {[[$inst getMaster] getName] eq "pyrac"} { lappend pyrac_macros $inst }
}
if {[llength $pyrac_macros] != 1} {
  error "macro.tcl: [llength $pyrac_macros] instances of pyrac, not one"
}
set pyrac_inst [lindex $pyrac_macros 0]
lassign $::env(PYRAC_MACRO_ORIGIN) pyrac_x pyrac_y
foreach v [list $pyrac_x $pyrac_y] {
  set steps [expr {$v / $pyrac_grid}]
  if {abs($steps - round($steps)) > 1e-6} {
    error "macro.tcl: $v um is not on the macro's $pyrac_grid um placement grid"
  }
}
set pyrac_name [$pyrac_inst getName]
place_macro -macro_name $pyrac_name -location [list $pyrac_x $pyrac_y] -orientation R0 -exact

# what the database holds: the origin in database units, against the one asked for
set dbu [[ord::get_db_block] getDefUnits]
lassign [$pyrac_inst getOrigin] ox oy
set orient [$pyrac_inst getOrient]
if {$orient ne "R0" || $ox != round($pyrac_x * $dbu) || $oy != round($pyrac_y * $dbu)} {
  error "macro.tcl: $pyrac_name is at ($ox, $oy) $orient, not at ($pyrac_x, $pyrac_y) um R0"
}
puts "macro.tcl: $pyrac_name placed R0 at ($pyrac_x, $pyrac_y) um, [$pyrac_inst getPlacementStatus]"
