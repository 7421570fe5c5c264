# make route-check's blocks: one clock for the kit flip-flops and the domino cells' clock
# inverters. The blocks test routing, not timing: the period is long enough that the flow has
# nothing to repair.
set clk_period 20.0
create_clock -name core_clock -period $clk_period [get_ports clk]
set_input_delay  [expr $clk_period * 0.2] -clock core_clock [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay [expr $clk_period * 0.2] -clock core_clock [all_outputs]
