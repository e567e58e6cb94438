# midcol_seq timing

current_design midcol_seq

set clock_period 10.0
set io_delay [expr {0.2 * $clock_period}]

create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Cut the asynchronous inputs. rst_n only clears registers and its release
# passes two reset stages, and hold passes two synchroniser stages.
set_false_path -from [get_ports {rst_n hold}]

# Time the shutter count and every output against the clock
set_input_delay $io_delay -clock clk [get_ports {shutter_lines[*]}]
set_output_delay $io_delay -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.005 [all_outputs]

# Derate cells and nets by 5%, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
