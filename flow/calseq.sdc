# ==============================================================================
# calseq.sdc  sequencer constraints at 250 MHz
# ==============================================================================
current_design calseq

set clk_period 4.0
set io_delay   0.8

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
create_clock -name clk -period $clk_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ------------------------------------------------------------------------------
# Inputs and outputs
# ------------------------------------------------------------------------------
# RST_N is timed like any other input, so the recovery and removal checks of
# the two synchroniser flops are reported with the rest. CAL_REQ and
# BIAS_READY are asynchronous too and enter two-flop synchronisers. They get
# the same input delay so that no synchroniser input is left unconstrained.
set async_inputs [get_ports {rst_n cal_req bias_ready}]

set_input_delay  $io_delay -clock clk [get_ports cmp_out]
set_input_delay  $io_delay -clock clk $async_inputs
set_output_delay $io_delay -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports cmp_out]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $async_inputs
set_load 0.02 [all_outputs]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
