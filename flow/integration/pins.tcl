# The top's pins (IO_CONSTRAINTS, sourced at the end of the floorplan), each placed from the macro's
# pin list (cells/pyrac.pins) and its origin (PYRAC_MACRO_ORIGIN): VIN, REFN and CLK on the die's
# left edge and REFP on its right, each level with the macro's pin, so that its wire runs straight
# from the die's edge to the macro on Metal3; RST_N straight above the macro's RST_N and code[k]
# straight above D_k on the die's top edge on Metal2, with mcu_clk three grid steps past code[3].
# Every centre is on the macro's 3.36 um grid, so on the tracks.
source [file join [file dirname [info script]] .. pinlist.tcl]
lassign $::env(PYRAC_MACRO_ORIGIN) x0 y0
set die [[ord::get_db_block] getDieArea]
set die_right [ord::dbu_to_microns [$die xMax]]
set die_top [ord::dbu_to_microns [$die yMax]]

# the top's pin for each of the macro's signal pins
set ports {VIN VIN REFP REFP REFN REFN CLK CLK RST_N RST_N D0 code[0] D1 code[1] D2 code[2] D3 code[3]}
set placed {}
foreach pin [pyrac_pins] {
  set name [dict get $pin name]
  if {![dict exists $ports $name]} { continue }
  set port [dict get $ports $name]
  set offset [dict get $pin offset]
  # the analog pins as wide as the macro's (1 um), the digital ones Metal2's or Metal3's minimum
  set wide [expr {[dict get $pin use] eq "analog" ? 1.0 : 0.2}]
  switch [dict get $pin edge] {
    left  { place_pin -pin_name $port -layer Metal3 -pin_size [list 1.0 $wide] \
              -location [list 0 [expr {$y0 + $offset}]] -force_to_die_boundary }
    right { place_pin -pin_name $port -layer Metal3 -pin_size [list 1.0 $wide] \
              -location [list $die_right [expr {$y0 + $offset}]] -force_to_die_boundary }
    top   { place_pin -pin_name $port -layer Metal2 -pin_size [list $wide 1.0] \
              -location [list [expr {$x0 + $offset}] $die_top] -force_to_die_boundary
            if {$name eq "D3"} { set clock_x [expr {$x0 + $offset + 3 * 3.36}] } }
    default { error "pins.tcl: $name leaves the macro by its [dict get $pin edge] edge" }
  }
  lappend placed $name
}
if {[llength $placed] != [dict size $ports]} {
  error "pins.tcl: the pin list places $placed, not each of [dict keys $ports] once"
}
place_pin -pin_name mcu_clk -layer Metal2 -location [list $clock_x $die_top] -pin_size {0.2 1.0} \
  -force_to_die_boundary
