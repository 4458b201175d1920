# The routed encoder's timing models for the macro's Liberty (PYRAC architecture, Views and
# integration, Liberty), by the flow's STA at one of the kit's standard-cell libraries (one corner a
# session): the final database and its parasitics from the encoder's flow, liberty/pyrac_lib.sdc,
# and for each pair of input transitions, CLK's (as ckb's rise, measured on the extracted macro by
# liberty/clk_ckb.sp) on clk and RST_N's on rst_n, one model by write_timing_model. The clear arc
# rst_n to code is written as a combinational arc (sta_preset_clear_arcs_enabled); liberty/pyrac_lib.py
# makes it a clear arc. Also prints the cell that drives each code port.
#
# Environment: PYRAC_RESULTS (the flow's results folder), PYRAC_KIT_LIB (the Liberty of the corner),
# PYRAC_CKB_SLEWS (ckb's rise, ns, one for each CLK transition of the index), PYRAC_RST_SLEWS (RST_N's
# transitions, ns), PYRAC_OUT (the folder for model_I_J.lib, I the CLK index and J the RST_N index).
foreach var {PYRAC_RESULTS PYRAC_KIT_LIB PYRAC_CKB_SLEWS PYRAC_RST_SLEWS PYRAC_OUT} {
  if {![info exists ::env($var)]} { error "timing_model.tcl: $var is not set" }
}
set here [file dirname [info script]]
read_db $::env(PYRAC_RESULTS)/6_final.odb
read_liberty $::env(PYRAC_KIT_LIB)
read_spef $::env(PYRAC_RESULTS)/6_final.spef
read_sdc [file join $here pyrac_lib.sdc]
set_propagated_clock [all_clocks]
set sta_preset_clear_arcs_enabled 1

foreach port [get_ports {code[*]}] {
  set driver [get_pins -of_objects [get_nets [get_full_name $port]] -filter "direction == output"]
  puts "driver [get_full_name $port] [get_property [get_cells -of_objects $driver] ref_name]"
}
set i 0
foreach ckb $::env(PYRAC_CKB_SLEWS) {
  set_input_transition $ckb [get_ports clk]
  set j 0
  foreach rst $::env(PYRAC_RST_SLEWS) {
    set_input_transition $rst [get_ports rst_n]
    write_timing_model -library_name pyrac_encoder_model -cell_name pyrac_encoder \
      $::env(PYRAC_OUT)/model_${i}_${j}.lib
    incr j
  }
  incr i
}
puts "timing_model.tcl: [expr {$i * $j}] models written"
