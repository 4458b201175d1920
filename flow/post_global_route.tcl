# The stock flow's write_ref_sdc.tcl, at the end of global route, creates the clock again with the
# default waveform, high for the first half of the period, and every later step times that clock.
# Read the SDC again, so that ckb keeps its 100 ns low phase through routing and the final report.
read_sdc $::env(PYRAC_SDC)
set_propagated_clock [all_clocks]
