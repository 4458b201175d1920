# PYRAC encoder power grid (PDN_TCL): the cells' VDD and VSS on the nets vddd and vss, Metal1
# followpins on the rows, Metal4 straps, no ring (the strip is one row from the die).
# vss straps at x = 36 and 676, where the core's vss lines rise to them; a vddd strap under the
# macro's TopMetal1 strap of VDDD (its pin list), and three more at x = 196, 356 and 516 that spread
# the encoder's supply along the strip. The top's via stacks land on the straps under the macro's
# VDDD and VSS straps. A strap's offset is its centre from the core's left edge (x = 3.84).
source [file join [file dirname [info script]] pinlist.tcl]
add_global_connection -net {vddd} -pin_pattern {^VDD$} -power
add_global_connection -net {vss} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {vddd} -ground {vss}

define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal4}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins

# -extend_to_boundary takes a strap to both die edges: the stock command has no one-sided extension.
add_pdn_stripe -grid {grid} -layer {Metal4} -width {1.6} -nets {vss} \
  -offset [expr {36.0 - 3.84}] -pitch 640.0 -number_of_straps 2 -extend_to_boundary
set vddd {}
foreach pin [pyrac_pins] {
  if {[dict get $pin name] eq "VDDD"} { lappend vddd [dict get $pin offset] }
}
if {[llength $vddd] != 1} { error "pdn.tcl: the pin list has not one VDDD strap: $vddd" }
add_pdn_stripe -grid {grid} -layer {Metal4} -width {1.6} -nets {vddd} \
  -offset [expr {$vddd - 3.84}] -pitch 690.0 -number_of_straps 1 -extend_to_boundary
add_pdn_stripe -grid {grid} -layer {Metal4} -width {1.6} -nets {vddd} \
  -offset [expr {196.0 - 3.84}] -pitch 160.0 -number_of_straps 3 -extend_to_boundary
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
