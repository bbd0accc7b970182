# ==============================================================================
# constraint.sdc    timing constraints of the calibration search
# ==============================================================================

current_design sar

# ---- clock, 20 MHz
set period 50.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# ---- drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ---- derates, 5% early and late
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ---- comparator decision
# comp is latched while clk is low and read on the next rising edge, so its
# delay counts from the falling edge. 15 ns covers a slow decision near the
# trip point and leaves 10 ns of the low phase.
set_input_delay -clock clk -clock_fall -max 15.0 [get_ports comp]
set_input_delay -clock clk -clock_fall -min 0.5  [get_ports comp]

# ---- asynchronous inputs
# ready and inj_en change at any time and enter two-stage synchronisers.
# rst_n clears every register asynchronously, and its release may fall
# anywhere in the cycle because every register's next value in the first
# two cycles after release equals its reset value. Each keeps a bound of
# 10 ns to its first register, and its hold and removal checks are false.
set async_inputs [get_ports {ready inj_en rst_n}]
set_input_delay -clock clk 0.0 $async_inputs
set_max_delay 10.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# ---- outputs to the DAC switches, comparator, vtoi and the cal_done pin
set_output_delay -clock clk -max 10.0 [all_outputs]
set_output_delay -clock clk -min 0.0  [all_outputs]
