# Timing of csr_block with OpenSTA (in openroad): our Liberty and the kit's, the flow's SDC,
# propagated clocks and, after routing, the flow's SPEF. Prints "key value" lines that
# flow/block.py reads, then the reports. Environment:
#   CSR_LIBS    Liberty files (kit typ + ours), space separated
#   CSR_ODB     the database (6_final.odb; 4_cts.odb for a design that does not route yet)
#   CSR_SDC     its SDC
#   CSR_SPEF    optional: parasitics (without it, placement estimates)
#   CSR_PERIOD  optional: clock period in ns instead of the SDC's (e.g. to prove the check fails)
foreach lib $::env(CSR_LIBS) { read_liberty $lib }
read_db $::env(CSR_ODB)
read_sdc $::env(CSR_SDC)
if {[info exists ::env(CSR_PERIOD)] && $::env(CSR_PERIOD) ne ""} {
  create_clock -name core_clock -period $::env(CSR_PERIOD) [get_ports clk]
  set p $::env(CSR_PERIOD)
  set_input_delay  [expr $p * 0.2] -clock core_clock [delete_from_list [all_inputs] [get_ports clk]]
  set_output_delay [expr $p * 0.2] -clock core_clock [all_outputs]
}
set_propagated_clock [all_clocks]
if {[info exists ::env(CSR_SPEF)] && $::env(CSR_SPEF) ne ""} {
  read_spef $::env(CSR_SPEF)
} else {
  source $::env(PLATFORM_DIR)/setRC.tcl
  estimate_parasitics -placement
}

# Smallest slack of a list of path ends (one per path group), in ns; "none" without paths.
proc worst {paths} {
  set w ""
  foreach pe $paths {
    set s [$pe slack]
    if {$w eq "" || $s < $w} { set w $s }
  }
  if {$w eq ""} { return "none" }
  return [sta::format_time $w 4]
}

puts "period [format %.4f [get_property [get_clocks core_clock] period]]"
puts "setup_ws [worst [find_timing_paths -path_delay max -group_path_count 1]]"
puts "hold_ws [worst [find_timing_paths -path_delay min -group_path_count 1]]"
puts "setup_tns [sta::format_time [sta::total_negative_slack_cmd max] 4]"
puts "hold_tns [sta::format_time [sta::total_negative_slack_cmd min] 4]"
puts "setup_violations [llength [find_timing_paths -path_delay max -slack_max 0 -group_path_count 100000 -endpoint_path_count 1]]"
puts "hold_violations [llength [find_timing_paths -path_delay min -slack_max 0 -group_path_count 100000 -endpoint_path_count 1]]"

# Domino cells: their CLK must be a register clock (rising_edge/falling_edge CLK->Z arcs), so
# paths start at CLK (evaluate and precharge) and their data pins are set-up check endpoints.
set dom_clk {}
set dom_data {}
foreach inst [get_cells *] {
  set cell [get_property [get_lib_cells -of_objects $inst] name]
  if {[string match csr_dor* $cell]} {
    lappend dom_clk [get_pins -of_objects $inst -filter "name == CLK"]
    foreach pin [get_pins -of_objects $inst -filter "direction == input"] {
      if {[get_property $pin name] ne "CLK"} { lappend dom_data $pin }
    }
  }
}
puts "domino_cells [llength $dom_clk]"
if {[llength $dom_clk]} {
  set reg_clk 0
  foreach pin $dom_clk { if {[get_property $pin is_register_clock]} { incr reg_clk } }
  puts "domino_clk_register_clocks $reg_clk"
  puts "domino_launch_setup_ws [worst [find_timing_paths -path_delay max -from $dom_clk -group_path_count 1]]"
  puts "domino_launch_hold_ws [worst [find_timing_paths -path_delay min -from $dom_clk -group_path_count 1]]"
  puts "domino_capture_setup_ws [worst [find_timing_paths -path_delay max -to $dom_data -group_path_count 1]]"
  puts "domino_capture_checks [llength [find_timing_paths -path_delay max -to $dom_data -group_path_count 100000 -endpoint_path_count 1]]"
}
puts "==== reports"
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
if {[llength $dom_clk]} {
  puts "==== worst path launched by a domino CLK (evaluate)"
  report_checks -path_delay max -from $dom_clk -digits 3
  puts "==== worst set-up check at a domino data pin"
  report_checks -path_delay max -to $dom_data -digits 3
}
