# ----------------------------------------------------------------------------
# calib_ctrl.sdc  constraints of the calibration controller at 100 MHz
# ----------------------------------------------------------------------------

current_design calib_ctrl

set period        10.0
set host_inputs   [get_ports {host_cen host_wen host_a[*] host_d[*]}]
set latch_inputs  [get_ports {q_int[*]}]

# clock and derates
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# The host and the slice registers are clocked from the macro's CLK pin, not
# from this block's tree, so every port budget counts from the clock port.

# The host launches its pins at the rising edge.
set_input_delay -clock clk -max 2.0 $host_inputs
set_input_delay -clock clk -min 0.5 $host_inputs

# The output latch follows the read started at the rising edge, and the
# controller samples it at the falling edge. The slow slice's Q follows the
# rising edge by 2.7 ns, about 0.35 ns of it in the Q driver after the latch.
set_input_delay -clock clk -max 2.5 $latch_inputs
set_input_delay -clock clk -min 0.5 $latch_inputs

# Every output feeds a slice register that captures at the rising edge, half
# a cycle after the falling edge that launches it. The 1.0 ns covers that
# register's setup and the transistor buffer ahead of it.
set_output_delay -clock clk -max 1.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
