# PYRAC encoder pins (IO_CONSTRAINTS, sourced by the flow at floorplan), all on Metal2.
# therm[k] on the bottom edge straight over the core's t_k (x = 41.34 + 40 k), clk over the core's
# ckb (x = 8.0). rst_n and code[3:0] are the macro's RST_N and D0..D3 on the top edge, where the
# macro's pin list puts them: the encoder's die is as wide as the macro and shares its x origin and
# top edge. Each pin is 0.2 um wide (Metal2's minimum) and 1.0 um deep from the die's edge, the
# macro's pin length.
source [file join [file dirname [info script]] pinlist.tcl]
set die_top [ord::dbu_to_microns [[[ord::get_db_block] getDieArea] yMax]]
place_pin -pin_name clk -layer Metal2 -location {8.0 0} -pin_size {0.2 1.0} -force_to_die_boundary
for {set k 1} {$k <= 15} {incr k} {
  place_pin -pin_name "therm\[$k\]" -layer Metal2 -location [list [expr {41.34 + 40 * $k}] 0] \
    -pin_size {0.2 1.0} -force_to_die_boundary
}

# the macro's top-edge pins
set ports {RST_N rst_n D0 code[0] D1 code[1] D2 code[2] D3 code[3]}
set placed {}
foreach pin [pyrac_pins] {
  set name [dict get $pin name]
  if {![dict exists $ports $name]} { continue }
  if {[dict get $pin edge] ne "top" || [dict get $pin layer] ne "Metal2"} {
    error "pins.tcl: $name is not on Metal2 at the top edge"
  }
  place_pin -pin_name [dict get $ports $name] -layer Metal2 \
    -location [list [dict get $pin offset] $die_top] -pin_size {0.2 1.0} -force_to_die_boundary
  lappend placed $name
}
if {[llength $placed] != [dict size $ports]} {
  error "pins.tcl: the pin list places $placed, not each of [dict keys $ports] once"
}
