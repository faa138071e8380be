# ------------------------------------------------------------------------------
# comb.sdc  Virtual clock and port constraints of the inverter case
# ------------------------------------------------------------------------------

# The design holds no register, so a virtual clock times the input to the output
create_clock -name vclk -period 2.0
set_clock_uncertainty -setup 0.05 [get_clocks vclk]
set_clock_uncertainty -hold 0.02 [get_clocks vclk]

# Ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.005 [all_outputs]
set_input_delay -clock vclk -max 0.0 [all_inputs]
set_input_delay -clock vclk -min 0.0 [all_inputs]
set_output_delay -clock vclk -max 0.0 [all_outputs]
set_output_delay -clock vclk -min 0.0 [all_outputs]

# On-chip variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
