current_design mootrim_cal

# CLOCK
# The launch block divides the 500 MHz line clock by eight.
create_clock -name cal_clk -period 16.0 [get_ports cal_clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [get_ports cal_clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [get_ports {late rst_n}]
set_load 0.02 [all_outputs]  ;# a DAC driver input or the filter switches

# ARBITER DECISION
# The arbiter sets late at t1 + D0 + t_arb and holds it until the next
# measurement. With D0 + t_arb up to 2.5 line periods, late settles 7.5
# periods after the cal_clk rise at t-4, and never moves before t1. The
# launch flops and the cal_clk flop are matched, so their delays cancel.
set_input_delay -max 15.0 -clock cal_clk [get_ports late]
set_input_delay -min 10.0 -clock cal_clk [get_ports late]

# RESET
# rst_n is released at least six line periods ahead of the first cal_clk
# rise, because the launch block's synchroniser and sequencer hold cal_clk
# low until t4. A reset pulse lasts at least one line period.
set_input_delay -max 4.0 -clock cal_clk [get_ports rst_n]
set_input_delay -min 2.0 -clock cal_clk [get_ports rst_n]

# DAC CODE AND FILTER CONTROL
# Of the 8 ns from the write at t4 to the next launch at t8, the replica bias
# (tau 1.3 ns) needs 5.5 ns to bring a 16-code step within 0.25 code, which
# leaves the logic 2.5 ns from the cal_clk pin to its outputs.
set_output_delay -max 13.5 -clock cal_clk [all_outputs]
set_output_delay -min 0.0 -clock cal_clk [all_outputs]
