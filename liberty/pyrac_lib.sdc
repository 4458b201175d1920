# The encoder's constraints for its timing model (liberty/timing_model.tcl): the clock and the ports'
# references of flow/constraint.sdc, with no derate, no uncertainty, no driving cell and no load, so
# that the model holds the routed encoder's own delays and an SoC's STA adds its own margins. Times
# in ns.
#
# clk is the clock buffer's ckb; its rising edge (CLK's fall) registers the code.
create_clock -name ckb -period 1000 -waveform {100 1000} [get_ports clk]
# therm and rst_n come within the evaluation, code is read before the next; these references only
# make the ports constrained paths for the model, whose arcs do not depend on them
set_input_delay -clock ckb -clock_fall 55 [get_ports {therm[*] rst_n}]
set_output_delay -clock ckb -clock_fall 100 [get_ports {code[*]}]
