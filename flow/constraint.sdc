# LNA control logic timing

current_design lna_ctrl

# Time the ports against a virtual clock, because the logic has none and
# OpenSTA would otherwise find no path to check
set clk_period 10.0
set io_delay 2.0
create_clock -name vclk -period $clk_period

set_input_delay $io_delay -clock vclk [all_inputs]
set_output_delay $io_delay -clock vclk [all_outputs]

# Drive and load the ports
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.2 [get_ports {pd pdb}]
set_load 0.1 [get_ports {dac_bn[*]}]

# Derate for on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
