# Offset search constraints

current_design offset_search

set clock_name clk
set clock_port_name clk
set clock_period 31.25
set clock_io_fraction 0.2

# Create the 32 MHz calibration clock
set clock_port [get_ports $clock_port_name]
create_clock -name $clock_name -period $clock_period $clock_port

# Drive the inputs as a small buffer does
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# Load the outputs with the inverters they control and their wiring
set_load 0.02 [all_outputs]

# Budget a fifth of the period outside the block
# CAL_EN, IQ_EN and RST_N are asynchronous to CLK. They keep this bound, so the synchronisers and the
# recovery and removal checks are timed rather than cut.
set non_clock_inputs [all_inputs -no_clocks]
set_input_delay [expr {$clock_period * $clock_io_fraction}] -clock $clock_name $non_clock_inputs
set_output_delay [expr {$clock_period * $clock_io_fraction}] -clock $clock_name [all_outputs]

# Derate cells and nets by 5%, early and late
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
