# The MCU-side top's timing. Times in ns, loads in pF (the kit's Liberty units).
#
# mcu_clk is the MCU's clock, and CLK the converter's, which the MCU makes from it: both 1 MHz,
# rising together; CLK is high for the 100 ns evaluation. The macro launches D at CLK's falling
# edge (its Liberty: CLK to D, falling_edge), and the register samples D at mcu_clk's rising edge
# 900 ns later. The hold check is against the rising edge at CLK's rise, 100 ns before the launch.
# 0.5 ns of uncertainty on each, as the encoder's own constraints take it.
create_clock -name mcu_clk -period 1000 [get_ports mcu_clk]
create_clock -name adc_clk -period 1000 -waveform {0 100} [get_ports CLK]
set_clock_uncertainty 0.5 [all_clocks]

# RST_N comes from the MCU's reset synchroniser on mcu_clk: released within 10 ns of the rising
# edge, 90 ns before the macro's recovery check at CLK's fall, with an edge no slower than 2 ns (as
# the encoder's own constraints take it, flow/constraint.sdc).
set_input_delay -clock mcu_clk -max 10 [get_ports RST_N]
set_input_delay -clock mcu_clk -min 0  [get_ports RST_N]
set_input_transition 2.0 [get_ports RST_N]

# the code is read by the MCU's logic on mcu_clk: 100 ns of the period left to it, 20 fF of input
set_output_delay -clock mcu_clk -max 100 [get_ports {code[*]}]
set_output_delay -clock mcu_clk -min 0   [get_ports {code[*]}]
set_load 0.02 [get_ports {code[*]}]

# VIN, REFP and REFN are analog: the macro's Liberty gives them no timing, and they get none here.
