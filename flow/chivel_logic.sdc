set clk_period 20.0  ;# ORFS reads ABC's clock period from this line
set fb2_period 10.0
set port_delay [expr {$clk_period / 5}]

# CLOCKS
create_clock -name clk -period $clk_period [get_ports clk]  ;# ref/4
create_clock -name fb2 -period $fb2_period [get_ports fb2]  ;# fb/2 in lock

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CROSSING
# The two clocks are asynchronous. set_clock_groups would also drop the max delay below,
# because OpenSTA removes every path between grouped clocks, so the clocks are cut by hand:
# clk to fb2 entirely, fb2 to clk for hold only. The fb2 to clk setup paths are then the
# Gray bus alone, which must reach the first synchroniser flops within half an fb2 period.
# The top Gray bit is merged with its binary register in synthesis, hence -from the clock.
set_false_path -from [get_clocks clk] -to [get_clocks fb2]
set_false_path -hold -from [get_clocks fb2] -to [get_clocks clk]
set_max_delay [expr {$fb2_period / 2}] -ignore_clock_latency -from [get_clocks fb2] \
    -to [get_pins {counter.rise_sync.stage*/D counter.fall_sync.stage*/D}]

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set control_inputs [get_ports {rst_n psel penable pwrite paddr* pwdata*}]
set control_outputs [get_ports {en_bias en_vco preset en_pump band* rate locked prdata* pready pslverr}]
set_input_delay $port_delay -clock clk $control_inputs
set_output_delay $port_delay -clock clk $control_outputs

# MONITOR LOOP
# clear rises a clock-to-Q after the edge at which wide_sync samples wide, and the monitor's
# latch then drops wide. The loop is split at the latch, taken as zero delay. The min input
# delay of zero on wide makes the flow cover the synchroniser's hold and clock latency on the
# wide route alone, and clear's own delay is kept as margin. The flow bench prints the loop.
# wide sets at any reference edge, which the synchroniser handles, so its max delay of zero
# only keeps the route timed. clear keeps the max delay of the other outputs, because the
# reference edges that the monitor watches follow clear's edges.
set_input_delay 0.0 -clock clk [get_ports wide]
set_output_delay -max $port_delay -clock clk [get_ports clear]
set_output_delay -min 0.0 -clock clk [get_ports clear]
