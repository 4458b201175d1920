# Times in ns, loads in pF (the kit's Liberty units).
#
# clk is the clock buffer's ckb: low for the 100 ns evaluation, high for the 900 ns precharge, so
# it falls at 0 and rises at 100 in each 1000 ns period. The rising edge registers the code.
create_clock -name ckb -period 1000 -waveform {100 1000} [get_ports clk]
set_clock_uncertainty 0.5 [get_clocks ckb]

# 5 % on every cell and net delay, late paths slower and early paths faster, at both corners.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# therm changes within the evaluation and is captured 100 ns after ckb falls. Latest: ck rises
# 1.1 ns after ckb falls (pyrac_clkbuf with 0.36 pF of ck load, ss, 1.08 V, 70 C, a hand run), then
# each comparator and its hold latch decide within the 50 ns limit, measured from ck at vdd/2 to the
# latch at its rails with the encoder's load on t: 51.1 ns, taken as 55. Earliest: the latch cannot
# move before ck rises, so 0 is a bound. The hold latch's rising edge into its 42 fF takes 2.0 ns
# from 20 to 80 % (1.4 ns at tt), its falling edge 0.6 ns (ss, 1.08 V, 70 C, a hand run).
set_input_delay -clock ckb -clock_fall -max 55 [get_ports {therm[*]}]
set_input_delay -clock ckb -clock_fall -min 0  [get_ports {therm[*]}]
set_input_transition 2.0 [get_ports {therm[*]}]

# rst_n is asserted at any time; its release must come as therm does, within 55 ns after ckb falls,
# from the MCU's reset synchroniser on its clk (recovery and removal against the rising edge), with
# an edge no slower than t's.
set_input_delay -clock ckb -clock_fall -max 55 [get_ports rst_n]
set_input_delay -clock ckb -clock_fall -min 0  [get_ports rst_n]
set_input_transition 2.0 [get_ports rst_n]

# code is read by a register on the MCU's clk, whose rising edge comes as ckb falls, 900 ns after the
# code's register; 100 ns of that is left to the MCU's wiring and setup, and 20 fF to its input.
set_output_delay -clock ckb -clock_fall -max 100 [get_ports {code[*]}]
set_output_delay -clock ckb -clock_fall -min 0   [get_ports {code[*]}]
set_load 0.02 [get_ports {code[*]}]
