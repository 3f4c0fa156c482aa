# Constraints of the controller (rtl/ctrl.sv) for the stock OpenROAD flow (flow/config.mk).
current_design ctrl

# The modulator clock at its fastest, 5.12 MHz (195.3 ns), rounded down to 195 ns.
set clk_period 195.0
set io_pct     0.2
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_clock_uncertainty -hold  0.1 [get_clocks clk]

# On-chip variation: every delay, clock and data, 5 % slower on late paths and 5 % faster on
# early ones.
set_timing_derate -late  1.05
set_timing_derate -early 0.95

# bs comes from the macro's flip-flop, which retimes at clk falling: it arrives a fifth of a
# period after the falling edge.
set_input_delay [expr {$clk_period * $io_pct}] -clock clk -clock_fall [get_ports bs]

# en, mode_req and arst_n are asynchronous to clk: each enters a two-flop synchronizer (arst_n
# clears the reset synchronizer's flops directly). They get the same input delay as a
# synchronous input, and their first stage is not timed against clk.
set async_inputs [get_ports {en mode_req arst_n}]
set_input_delay [expr {$clk_period * $io_pct}] -clock clk $async_inputs
set_false_path -from $async_inputs

# Outputs go to the macro's mode and rst_n pins (its capacitor-bank switches and integrator
# reset) and to the digital consumer (valid, bs_q).
set_output_delay [expr {$clk_period * $io_pct}] -clock clk [all_outputs]
set_load 0.05 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {en mode_req arst_n bs}]
