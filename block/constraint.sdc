# The demonstrator is combinational: a virtual clock times every path from an input port to an
# output port, at the kit's own index point for the input slew and the output load.
current_design $::env(DESIGN_NAME)
set clk_period 10.0
create_clock -name vclk -period $clk_period
set_input_delay 0.0 -clock vclk [all_inputs]
set_output_delay 0.0 -clock vclk [all_outputs]
set_input_transition 0.174 [all_inputs]
set_load 0.0234 [all_outputs]
