# csr_block: one clock. Flip-flops take clk; both domino stages take clk_dom = !(clk | dom_stop) (u_lcb),
# so they evaluate while clk is low (half a period) and precharge while it is high.
# The values are those docs/block.md states (tests/test_block.py compares them).
current_design csr_block
set clk_period 7.0
create_clock -name core_clock -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks core_clock]
set_input_delay  1.0 -clock core_clock [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 1.0 -clock core_clock [all_outputs]
# On-chip variation: late paths 5 % slower, early paths 5 % faster.
set_timing_derate -late 1.05
set_timing_derate -early 0.95
# Design limits (the Liberty tables reach 2.5 ns and 0.3 pF; the fanout is the kit Liberty's default_max_fanout).
set_max_transition 1.0 [current_design]
set_max_capacitance 0.2 [current_design]
set_max_fanout 8 [current_design]
