# Timing constraints of the test-mode controller

set clk_period 7.0
set input_delay_max 1.4
set input_delay_min 0.5
set q_valid 2.5
set macro_setup 1.0

create_clock -name clk -period $clk_period [get_ports clk]

# Microcontroller inputs
set controls [get_ports {tm tm_start a_in[*] d_in[*] we_in ce_in trim_in[*]}]
set_input_delay -max $input_delay_max -clock clk $controls
set_input_delay -min $input_delay_min -clock clk $controls

# Read data from the macro
# The macro has no minimum access time yet, so q may change at the rising edge itself.
set_input_delay -max $q_valid -clock clk [get_ports {q[*]}]
set_input_delay -min 0.0 -clock clk [get_ports {q[*]}]

# Macro pins and status
# The macro's input latches close at the rising edge, so no hold is asked beyond it.
set_output_delay -max $macro_setup -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# Reset is asynchronous to the controller's registers
set_input_delay 0.0 -clock clk [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# Port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# On-chip variation
set_timing_derate -late 1.05
set_timing_derate -early 0.95
