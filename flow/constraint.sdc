# ----------------------------------------------------------------------------
# constraint.sdc   logta_ctrl clock, ports and derates
# ----------------------------------------------------------------------------
set period 20.0
set io_share 0.2

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ============================================================================
# Ports
# ============================================================================
set register_inputs [get_ports {lp_wr lp_in count_clear}]
set async_inputs    [get_ports {rst_n n_sel p_sel}]

set_input_delay  [expr {$period * $io_share}] -clock clk $register_inputs
set_input_delay  0.0 -clock clk $async_inputs
set_output_delay [expr {$period * $io_share}] -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# rst_n, n_sel and p_sel change at any time and each lands on a two-flop
# synchroniser, so they keep only a bound on wire delay and no hold check.
set_max_delay 5.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# ============================================================================
# Derates
# ============================================================================
set_timing_derate -early 0.95
set_timing_derate -late  1.05
