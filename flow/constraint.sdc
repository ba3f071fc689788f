# ------------------------------------------------------------------------------
# constraint.sdc
# Timing constraints of the sequencer
# ------------------------------------------------------------------------------

# ---------------------------------------------------------------- clock
set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ---------------------------------------------------------------- derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---------------------------------------------------------------- inputs
# The microcontroller launches run, gain, nint and the release of rst_n on the
# rising edge of clk, in its own 1.2 V domain. Its output delay is taken as a
# fifth of the period at most and none at least. rst_n keeps its input delay
# although it asserts asynchronously, so that recovery and removal are timed.
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_input_delay -clock clk -max 20.0 $inputs
set_input_delay -clock clk -min 0.0 $inputs

# ---------------------------------------------------------------- outputs
# Each strobe drives a sg13g2_buf_1 (2.3 fF) and its wire in the channel. The
# level shifters behind them leave a tenth of the period to the sequencer.
set outputs [all_outputs]
set_load 0.010 $outputs
set_output_delay -clock clk -max 10.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs
