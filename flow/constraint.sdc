# Sequencer constraints, 500 MHz
current_design sram_seq

set clk_period 2.0
create_clock -name CLK -period $clk_period [get_ports CLK]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# Budgets count from the mean clock arrival at the registers, because the processor shares the
# balanced tree. Both sides drive the interface from registers, valid within 40 % of the period,
# and keep the rest for their input logic. RST_N must be released synchronously to CLK.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival CLK]
set inputs [all_inputs -no_clocks]
set_input_delay {*}$outside -max [expr {0.4 * $clk_period}] $inputs
set_input_delay {*}$outside -min 0.1 $inputs

# Every control reaches the macro, and READY the processor, within 40 % of the period after its
# edge, which keeps the access events in order.
set_output_delay {*}$outside -max [expr {0.6 * $clk_period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# 5 % on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
