# csr_block: one clock. Flip-flops take clk; both domino stages take clk_dom = !(clk | dom_stop) (u_lcb),
# so they evaluate while clk is low (half a period) and precharge while it is high.
current_design csr_block
set clk_period 5.0
create_clock -name core_clock -period $clk_period [get_ports clk]
set_input_delay  [expr $clk_period * 0.2] -clock core_clock [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay [expr $clk_period * 0.2] -clock core_clock [all_outputs]
