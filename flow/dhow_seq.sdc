# ------------------------------------------------------------------------------------------
# dhow_seq.sdc : clock, port budgets and derates of the sequencer
# ------------------------------------------------------------------------------------------
source /opt/signoff/sdc.tcl

set clk_period 100.0
set inputs  [get_ports {rst_n en tint* dual}]
set outputs [all_outputs]

# 10 MHz from the MCU; its jitter as the least uncertainty signoff takes for a block
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on-chip variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# MCU output buffer on every input
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# Each output drives one level shifter: its 1u/0.5u core inverter and 4u/0.45u thick-oxide
# gate (about 12 fF) and up to 100 um of wire to the shifter row (Metal2, about 17 fF)
set_load 0.030 $outputs

# Inputs: MCU registers on the same clock; their clock-to-output and wire within 20% of the
# period, and no credit at the early end. tint and dual are static, but they are timed like the
# others rather than cut as false paths: they are registered on clock edges (dual on every one,
# for pd_b), and an MCU write on a clock edge must reach those registers whole.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.2 * $clk_period}] $inputs
set_input_delay {*}$outside -min 0.0 $inputs

# Outputs: settled within 10 ns of the edge; the shifters add 0.6 to 1.9 ns
# (spice/lvlshift.spice), and the switches and their dead time take the rest of the clock
set_output_delay {*}$outside -max [expr {$clk_period - 10.0}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs
