# The MCU top's power grid (PDN_TCL), written for the macro: the platform's joins only ^VDD$ and
# ^VSS$ and draws only their stripes (PYRAC design review, VR1).
#
# Global connections. The standard cells' VDD and VSS as the platform joins them. The macro's pins
# are joined by rules scoped to its instance: VDDD to the top's VDD (the same regulator as the MCU's
# core supply), VDDA to VDDA, a second power net of the top's own; its VSS by the ^VSS$ rule.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VDD} -pin_pattern {^VDDPE$}
add_global_connection -net {VDD} -pin_pattern {^VDDCE$}
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
add_global_connection -net {VSS} -pin_pattern {^VSSE$}
add_global_connection -net {VDD} -inst_pattern {^u_adc$} -pin_pattern {^VDDD$} -power
add_global_connection -net {VDDA} -inst_pattern {^u_adc$} -pin_pattern {^VDDA$} -power
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS} -secondary_power {VDDA}

# The core's grid, the platform's with VDDA added: a ring of VDD, VSS and VDDA on TopMetal1 and
# TopMetal2 (5 um wide, 2 um apart, 4.5 um from the core), whose shapes are the top's supply pins;
# Metal1 followpins on the rows; TopMetal1 and TopMetal2 stripes of VDD and VSS, 2.2 um wide every
# 75.6 um (the platform's).
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1 TopMetal2}
add_pdn_ring -grid {grid} -layers {TopMetal1 TopMetal2} -widths {5.0} -spacings {2.0} \
  -core_offsets {4.5} -nets {VDD VSS VDDA}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins -extend_to_core_ring
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.2} -pitch {75.6} -offset {13.6} \
  -nets {VDD VSS} -extend_to_core_ring
add_pdn_stripe -grid {grid} -layer {TopMetal2} -width {2.2} -pitch {75.6} -offset {13.6} \
  -nets {VDD VSS} -extend_to_core_ring
# VDDA's own TopMetal2 stripes, every 75.6 um halfway between those of VDD and VSS: the macro's
# 116 um height takes at least one of each net's, and each crosses the macro's strap of its net.
add_pdn_stripe -grid {grid} -layer {TopMetal2} -width {2.2} -pitch {75.6} -offset {32.5} \
  -nets {VDDA} -extend_to_core_ring
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
add_pdn_connect -grid {grid} -layers {TopMetal1 TopMetal2}

# The macro's grid: its supplies are TopMetal1 straps the macro's whole height (PYRAC datasheet,
# Integration), and the core's TopMetal2 stripes land on them through TopVia2.
define_pdn_grid -name {pyrac} -voltage_domains {CORE} -macro -cells {pyrac}
add_pdn_connect -grid {pyrac} -layers {TopMetal2 TopMetal1}
