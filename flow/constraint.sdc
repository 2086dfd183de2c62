# ==========================================================================================
# constraint.sdc  search logic at 50 MHz
# ==========================================================================================

current_design jd_search

set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# ---- inputs ------------------------------------------------------------------------------
# hit and en are asynchronous and pass two-flop synchronisers; ofs is static after reset.
set_input_delay [expr {0.2 * $period}] -clock clk [get_ports {hit en ofs[*]}]
set_input_transition 0.2 [all_inputs]

# ---- outputs -----------------------------------------------------------------------------
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
set_load 0.02 [all_outputs]
