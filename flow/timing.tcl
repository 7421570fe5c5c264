# Timing of csr_block with OpenSTA (in openroad): our Liberty and the kit's, the flow's SDC,
# propagated clocks and, after routing, the flow's SPEF. Prints "csr_value key value" lines
# that flow/block.py reads, and the reports. Environment:
#   CSR_LIBS    Liberty files (kit typ + ours), space separated
#   CSR_ODB     the database (6_final.odb; 4_cts.odb for a design that does not route yet)
#   CSR_SDC     its SDC
#   CSR_SPEF    optional: parasitics (without it, placement estimates)
foreach lib $::env(CSR_LIBS) { read_liberty $lib }
read_db $::env(CSR_ODB)
read_sdc $::env(CSR_SDC)
set_propagated_clock [all_clocks]
if {[info exists ::env(CSR_SPEF)] && $::env(CSR_SPEF) ne ""} {
  read_spef $::env(CSR_SPEF)
} else {
  source $::env(PLATFORM_DIR)/setRC.tcl
  estimate_parasitics -placement
}

# The lesser of two values, "" standing for none yet.
proc least {a b} {
  if {$a eq "" || $b < $a} { return $b }
  return $a
}

# Smallest slack of a list of path ends (one per path group), in ns; "none" without paths.
proc worst {paths} {
  set w ""
  foreach pe $paths {
    set w [least $w [$pe slack]]
  }
  if {$w eq ""} { return "none" }
  return [sta::format_time $w 4]
}

puts "csr_value period [format %.4f [get_property [get_clocks core_clock] period]]"
puts "csr_value setup_ws [worst [find_timing_paths -path_delay max -group_path_count 1]]"
puts "csr_value hold_ws [worst [find_timing_paths -path_delay min -group_path_count 1]]"
puts "csr_value setup_tns [sta::format_time [sta::total_negative_slack_cmd max] 4]"
puts "csr_value hold_tns [sta::format_time [sta::total_negative_slack_cmd min] 4]"
# Design limits (the SDC's max transition, capacitance and fanout): violations, the limit and its
# least slack (the worst value is the limit less that slack; "none" without a checked pin).
# Pins over a limit, counted from report_check_types (OpenROAD 26Q2's sta::max_fanout_violation_count
# crashes on a routed block read from its database; the report does not).
proc violators {flag} {
  sta::redirect_string_begin
  report_check_types $flag -violators
  set text [sta::redirect_string_end]
  return [regexp -all {\(VIOLATED\)} $text]
}
puts "csr_value max_slew_violations [violators -max_slew]"
puts "csr_value max_capacitance_violations [violators -max_capacitance]"
puts "csr_value max_fanout_violations [violators -max_fanout]"
# (these functions give the library's units, ns and pF)
puts "csr_value max_slew_limit [format %.4f [sta::max_slew_check_limit]]"
puts "csr_value max_slew_slack [format %.4f [sta::max_slew_check_slack]]"
puts "csr_value max_capacitance_limit [format %.4f [sta::max_capacitance_check_limit]]"
puts "csr_value max_capacitance_slack [format %.4f [sta::max_capacitance_check_slack]]"
puts "csr_value max_fanout_limit [format %.4f [sta::max_fanout_check_limit]]"
puts "csr_value max_fanout_slack [format %.4f [sta::max_fanout_check_slack]]"
puts "csr_value setup_violations [llength [find_timing_paths -path_delay max -slack_max 0 -group_path_count 100000 -endpoint_path_count 1]]"
puts "csr_value hold_violations [llength [find_timing_paths -path_delay min -slack_max 0 -group_path_count 100000 -endpoint_path_count 1]]"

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
puts "csr_value domino_cells [llength $dom_clk]"
if {[llength $dom_clk]} {
  set reg_clk 0
  foreach pin $dom_clk { if {[get_property $pin is_register_clock]} { incr reg_clk } }
  puts "csr_value domino_clk_register_clocks $reg_clk"
  puts "csr_value domino_launch_setup_ws [worst [find_timing_paths -path_delay max -from $dom_clk -group_path_count 1]]"
  puts "csr_value domino_launch_hold_ws [worst [find_timing_paths -path_delay min -from $dom_clk -group_path_count 1]]"
  puts "csr_value domino_capture_setup_ws [worst [find_timing_paths -path_delay max -to $dom_data -group_path_count 1]]"
  puts "csr_value domino_capture_checks [llength [find_timing_paths -path_delay max -to $dom_data -group_path_count 100000 -endpoint_path_count 1]]"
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

# Footed (ft) stage-1 gates take their inputs from R1, launched on clk rising, when clk_dom
# falls and the gates stop evaluating. An input must not change before the footer is off (clk_dom
# low at CLK), or a rising input could still discharge the dynamic node. The Liberty has set-up
# arcs on domino data pins but no hold arc, so this is measured here: earliest data change at a
# ft data pin minus the latest clk_dom fall at its CLK (dom_stop held low: clock paths only).
set margin ""
if {[llength [get_ports -quiet dom_stop]]} { set_case_analysis 0 [get_ports dom_stop] }
proc arrival_of {pin edge which} {
  # from the "(core_clock ^) r min:max f min:max" line of report_arrival ("---": none);
  # edge r|f, which min|max
  sta::redirect_string_begin
  report_arrival $pin
  set text [sta::redirect_string_end]
  foreach line [split $text "\n"] {
    set v {(---|[-0-9.]+)}
    if {[regexp "^\\(core_clock \\^\\) r $v:$v f $v:$v" [string trim $line] -> rmin rmax fmin fmax]} {
      set t [set ${edge}${which}]
      if {$t ne "---"} { return $t }
    }
  }
  return ""
}
# footed_cells (always printed) and footed_cells_timed (those whose CLK has a falling arrival):
# flow/block.py takes a footed design without the margin, or with a cell left out, as an error.
set footed 0
set footed_timed 0
foreach inst [get_cells *] {
  set cell [get_property [get_lib_cells -of_objects $inst] name]
  if {![string match csr_dor*_ft_* $cell]} { continue }
  incr footed
  set clkpin [get_pins -of_objects $inst -filter "name == CLK"]
  set fall [arrival_of $clkpin f max]
  if {$fall eq ""} { continue }
  incr footed_timed
  foreach pin [get_pins -of_objects $inst -filter "direction == input"] {
    if {[get_property $pin name] eq "CLK"} { continue }
    foreach edge {r f} {
      set t [arrival_of $pin $edge min]
      if {$t eq ""} { continue }
      set m [expr {$t - $fall}]
      if {[least $margin $m] ne $margin} { set margin $m; set where "[get_property $pin full_name]" }
    }
  }
}
puts "csr_value footed_cells $footed"
puts "csr_value footed_cells_timed $footed_timed"
if {$margin ne ""} {
  puts "csr_value footed_input_margin [format %.4f $margin]"
  puts "csr_value footed_input_margin_pin $where"
}
