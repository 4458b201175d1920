# PRE_FLOORPLAN_TCL: the analog nets VIN, REFP and REFN kept as the top's pins wire them, straight
# to the macro: without this, the floorplan's repair and the placer's port buffering put buffers on
# them (RSZ-0027 in the integration trial; PYRAC design review, IR4). The mark is kept in the
# database through every later step.
set analog [get_nets {VIN REFP REFN}]
if {[llength $analog] != 3} { error "dont_touch.tcl: not the three nets VIN, REFP and REFN" }
set_dont_touch $analog
