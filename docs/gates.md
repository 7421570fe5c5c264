# The gates of the test suite

One row per gate: what it reads, what it decides and at which limit, and the tests that show it
passing a good input, failing an input just past its limit, and failing a removed, garbled or
unrunnable input (its tool missing or crashing). Each test is named `file::function`.
`tests/test_gates.py` holds this list against the suite: every test named must exist, a row must
name at least one passing case, and a kind of case a row does not have yet is written `—`; the
number of gates that have every kind is UNMET.md's `gate-cases` (a gate added without its cases
fails the figure). Run: the list as of main, 2026-12-17.

| id | gate | input | verdict and limit | passes | fails just past the limit | fails on a bad input |
|---|---|---|---|---|---|---|
| rules | rule table | `tech/sg13g2/rules.tsv` | every value the kit's, on the 5 nm grid | `tests/test_rule_table.py::test_design_rule_value_is_the_kits` | `tests/test_rule_table.py::test_off_grid_override_is_refused` | `tests/test_rule_table.py::test_malformed_table_named_by_file_line_and_field` |
| probes | DRC rule probes | probe GDS, kit `run_drc.py` | the probe at the value clean, one step tighter flagged by its kit rule | `tests/test_probes_drc.py::test_probe_pair` | `tests/test_probes_drc.py::test_planted_table_change_is_caught` | `tests/test_probes_drc.py::test_missing_pdk_is_a_clear_error` |
| cell-drc | library DRC, cells abutting kit cells | `build/gds/csr_cells.gds`, kit `run_drc.py --no_density` | 0 markers per cell | `tests/test_library_cells.py::test_drc_clean_abutting_the_kit` | `tests/test_damaged_copies.py::test_spacing_cut_below_the_rule_fails_drc_as_m1b`, `tests/test_planted_patches.py::test_router_halo_one_step_short_is_caught_as_metal1_spacing` | `tests/test_gate_cases.py::test_drc_of_a_missing_gds_is_an_error`, `tests/test_gate_cases.py::test_drc_of_a_garbled_gds_is_an_error`, `tests/test_gate_cases.py::test_a_drc_run_without_its_result_databases_is_an_error` |
| cell-lvs | library LVS | GDS and `cells/<cell>.cdl`, kit `run_lvs.py` | match (log and .lvsdb) | `tests/test_library_cells.py::test_lvs_matches_the_cdl`, `tests/test_lvs_damage.py::test_w_within_the_tolerance_matches` | `tests/test_lvs_damage.py::test_w_or_l_past_the_tolerance_fails_naming_the_device`, `tests/test_lvs_damage.py::test_swapped_ports_fail_the_top_circuit_on_the_chain`, `tests/test_damaged_copies.py::test_damaged_copy_fails_lvs_for_the_right_reason` | `tests/test_lvs_check.py::test_no_lvsdb_is_a_mismatch`, `tests/test_lvs_check.py::test_missing_log_line_is_a_mismatch` |
| lvs-reader | LVS verdict reader | the run's log and `.lvsdb` | every circuit pair a match, no error entry, the log agreeing | `tests/test_lvs_check.py::test_clean_cells_match` | `tests/test_lvs_check.py::test_renamed_pin_caught_from_the_lvsdb_error_entries`, `tests/test_lvs_check.py::test_hierarchical_run_fails_on_a_swapped_header_through_the_top` | `tests/test_lvs_check.py::test_no_lvsdb_is_a_mismatch`, `tests/test_lvs_check.py::test_compare_log_entries_by_circuit` |
| cdl | CDL against the topology | `cells/<cell>.cell`, `cells/<cell>.cdl` | the same devices, sizes and nets | `tests/test_cells_views.py::test_cdl_agrees_with_topology` | `tests/test_cells_views.py::test_wrong_cdl_is_reported` | `tests/test_cells_views.py::test_cell_reader_rejects_malformed_statements`, `tests/test_cells_views.py::test_cdl_that_does_not_read_names_file_and_line` |
| lef-pins | LEF pins on the GDS pin shapes | engine LEF and GDS | every pin rectangle on its net's Metal1 | `tests/test_library_cells.py::test_lef_pins_lie_on_gds_pin_shapes` | `tests/test_library_cells.py::test_lef_pin_moved_off_its_shape_is_caught` | `tests/test_gate_cases.py::test_lef_pin_check_of_a_missing_or_empty_lef_is_an_error`, `tests/test_gate_cases.py::test_lef_pin_check_of_a_truncated_lef_fails`, `tests/test_gate_cases.py::test_lef_pin_check_names_a_cell_the_lef_lacks` |
| lef-cover | LEF coverage of the drawn metal | engine LEF and GDS | every Metal1, Via1, Metal2 shape in a pin or the OBS | `tests/test_unmet.py::test_figures` | `tests/test_unmet.py::test_lef_check_sees_a_shape_the_lef_leaves_out` | `tests/test_unmet.py::test_lef_check_sees_a_repeated_rectangle` |
| antenna | LEF antenna areas | engine LEF and GDS | the LEF's gate and diffusion areas the layout's | `tests/test_library_cells.py::test_lef_antenna_areas_are_the_layouts` | `tests/test_library_cells.py::test_lef_antenna_area_off_the_layout_is_caught` | `tests/test_unmet.py::test_lef_check_sees_a_pin_without_antenna_data` |
| kit-copy | no kit cell copied | our GDS against the kit's GDS | no cell equal to a kit cell | `tests/test_library_cells.py::test_no_kit_cell_copied` | `tests/test_library_cells.py::test_copy_check_finds_a_kit_cell` | `tests/test_gate_cases.py::test_copy_check_of_a_missing_gds_or_cell_is_an_error` |
| metal2 | no Metal2 or Via1 in a Metal1-only cell | engine GDS | 0 shapes | `tests/test_metal1_cells.py::test_no_metal2_or_via1_in_the_gds` | `tests/test_metal1_cells.py::test_one_shape_on_a_copy_fails_the_check` | `tests/test_metal1_cells.py::test_a_garbled_gds_is_an_error` |
| drt-access | DRT pin access at the 7 track phases | engine LEF, OpenROAD `pin_access` | >= 2 valid access points per signal pin at each phase | `tests/test_metal1_cells.py::test_two_valid_access_points_per_pin_at_every_phase` | `tests/test_metal1_cells.py::test_access_gate_at_its_limit` | `tests/test_metal1_cells.py::test_access_gate_refuses_a_missing_phase_or_a_failed_run` |
| landing | Via1 landing check (Metal2-option cells) | engine LEF | a legal Via1 landing per signal pin | `tests/test_pin_access.py::test_every_pin_has_a_via1_landing` | `tests/test_pin_access.py::test_planted_obstruction_fails_the_landing_check`, `tests/test_pin_access.py::test_pin_shrunk_to_one_landing_fails` | `tests/test_gate_cases.py::test_landing_check_of_an_empty_lef_or_a_missing_macro_is_an_error` |
| route-check | cells routed among kit cells | engine LEF/GDS, ORFS to detailed route | 0 DRT violations per cell, every pin reached | `tests/test_route_check.py::test_blocks_routed_to_the_end` | `tests/test_route_check.py::test_boxed_in_pin_fails_its_cell_and_pin`, `tests/test_route_check.py::test_route_verdict_each_term` | `tests/test_route_check.py::test_missing_or_garbled_views_are_named`, `tests/test_route_check.py::test_openroad_that_crashes_fails_the_cell` |
| func | function of the extracted netlists | `build/views/extract/*.spice`, Verilog models | every vector's output level the model's, typ, slow and fast | `tests/test_char_library.py::test_extracted_netlist_follows_the_verilog_model` | `tests/test_char_library.py::test_planted_cut_node_fails_the_functional_check` | `tests/test_char_library.py::test_cell_without_cdl_or_model_is_named`, `tests/test_gate_cases.py::test_functional_check_without_its_simulator_is_an_error_naming_it` |
| liberty | Liberty regenerated | layout, extraction, ngspice | byte-equal to `char/lib/*.lib` (`char.library.first_difference`) | `tests/test_char_library.py::test_liberty_is_what_the_build_regenerates` | `tests/test_gate_cases.py::test_liberty_value_off_in_its_last_digit_fails_the_byte_compare` | `tests/test_char_library.py::test_a_failing_writer_leaves_no_partial_liberty`, `tests/test_gate_cases.py::test_liberty_compare_of_a_missing_or_truncated_liberty_fails_naming_it` |
| resim | Liberty against an independent deck | `char/lib/*.lib`, extracted netlists | one arc per cell within 10 % either way (typ; fast for csr_or4_1 and csr_dor8_fl_1) | `tests/test_char_library.py::test_one_arc_resimulated_within_10_percent` | `tests/test_char_library.py::test_planted_halved_delay_fails_the_resimulation`, `tests/test_char_library.py::test_resim_tolerance_just_past_each_side`, `tests/test_char_library.py::test_fast_liberty_alone_off_by_11_percent_fails` | `tests/test_char_library.py::test_nonconverging_run_and_untriggered_measurement_are_named`, `tests/test_gate_cases.py::test_resimulation_without_ngspice_is_an_error_naming_it` |
| sta-read | OpenSTA reads each Liberty | `char/lib/*.lib` | no warning, no error | `tests/test_char_library.py::test_sta_reads_the_liberty_without_warning` | `tests/test_char_engine.py::test_sta_flags_warnings` | `tests/test_gate_cases.py::test_opensta_read_of_a_missing_or_truncated_liberty_is_an_error`, `tests/test_gate_cases.py::test_opensta_missing_is_an_error` |
| kit-proof | characterization of kit cells against the kit's Liberty | kit GDS, kit Liberty | every point: delays, transitions and input capacitance within 10 %, energy and leakage within 15 % (misses held in UNMET.md) | `tests/test_char_engine.py::test_kit_proof_figures` | `tests/test_char_engine.py::test_kit_proof_timing_figure_at_its_limit`, `tests/test_char_engine.py::test_planted_fault_is_caught` | `tests/test_char_engine.py::test_missing_kpex_is_an_error`, `tests/test_char_engine.py::test_kit_proof_of_a_liberty_without_the_cell_is_an_error` |
| specify | Verilog specify delays | `cells/verilog/*.v`, typ Liberty | equal to the typ table at the stated point, printed with 3 decimals (`char.views.specify_faults`) | `tests/test_char_library.py::test_verilog_specify_agrees_with_typ_tables` | `tests/test_gate_cases.py::test_specify_delay_one_printed_step_off_fails` | `tests/test_gate_cases.py::test_specify_of_a_missing_truncated_or_garbled_model_is_an_error`, `tests/test_gate_cases.py::test_a_missing_or_truncated_liberty_is_an_error_naming_it` |
| datasheets | datasheets current | `docs/datasheets/*.md`, typ and slow Liberty, `reports/compare.md` | equal to what `char.views` writes (`char.views.datasheet_difference`) | `tests/test_char_library.py::test_datasheets_are_current` | `tests/test_gate_cases.py::test_datasheet_figure_off_in_its_last_digit_fails` | `tests/test_gate_cases.py::test_datasheet_missing_truncated_or_without_its_ung_fails_naming_it`, `tests/test_gate_cases.py::test_a_missing_or_truncated_liberty_is_an_error_naming_it`, `tests/test_gate_cases.py::test_datasheet_writer_without_the_ung_report_writes_nothing` |
| unmet | the unmet list held both ways | `UNMET.md`, the measured figures | a met figure has no row, a gap has one with its value | `tests/test_unmet.py::test_agreeing_list_passes` | `tests/test_unmet.py::test_met_row_left_in_the_list_fails`, `tests/test_unmet.py::test_gap_without_a_row_fails` | `tests/test_unmet.py::test_malformed_list_names_file_and_line`, `tests/test_unmet.py::test_a_row_without_its_closing_bar_is_an_error_wherever_it_stands` |
| release | release refused while a row stands | HEAD's `UNMET.md` | 0 rows | `tests/test_unmet.py::test_cli_prints_the_list_and_refuses_a_release` | `tests/test_unmet.py::test_make_release_refuses_while_a_row_stands` | `tests/test_unmet.py::test_a_release_with_a_damaged_row_is_refused` |
| block-drc | routed block DRC | `6_final.gds`, kit `run_drc.py --no_density` | 0 markers | `tests/test_block.py::test_block_drc_clean` | `tests/test_block.py::test_drc_fails_with_a_shape_added` | `tests/test_gate_cases.py::test_drc_of_a_missing_gds_is_an_error`, `tests/test_gate_cases.py::test_a_garbled_result_database_is_an_error` |
| block-lvs | routed block LVS | `6_final.gds`, the flow's CDL, kit `run_lvs.py` deep | match | `tests/test_block.py::test_block_lvs_match` | `tests/test_block.py::test_lvs_fails_with_two_pins_swapped` | `tests/test_gate_cases.py::test_block_lvs_of_a_missing_layout_is_a_mismatch` |
| block-timing | routed block timing at typ, slow, fast | `6_final.odb`, SDC, SPEF of the corner's RC, Liberty | set-up and hold slack >= 0, no pin over the SDC's max transition, capacitance, fanout | `tests/test_block.py::test_block_timing_met` | `tests/test_block.py::test_timing_fails_with_a_fast_clock`, `tests/test_block.py::test_a_clock_faster_than_the_zero_slack_period_fails`, `tests/test_block.py::test_a_limit_just_under_the_worst_value_fails`, `tests/test_block.py::test_a_hold_fault_fails` | `tests/test_block.py::test_missing_timing_figure_is_an_error`, `tests/test_block.py::test_rc_extraction_of_a_missing_database_is_an_error` |
| block-sim | block pipeline simulation | `flow/rtl`, `flow/tb` in Icarus | outputs equal the word-level reference | `tests/test_block.py::test_pipeline_simulation_passes` | `tests/test_block.py::test_pipeline_simulation_catches` | `tests/test_block.py::test_pipeline_simulation_stops_at_its_cycle_bound` |
| pcell | family PCells give the library cells | PCell parameters, `cells/*.cell` | the same shapes and labels | `tests/test_pcell_cells.py::test_pcell_gives_the_library_cell` | `tests/test_pcell_cells.py::test_a_changed_size_changes_the_cell` | `tests/test_pcell_cells.py::test_bad_family_parameters_are_named` |
| primitives | PCell primitives DRC and LVS | PCell grid and seeded random set | each DRC-clean and LVS match | `tests/test_primitives.py::test_drc_clean`, `tests/test_primitives.py::test_lvs_match`, `tests/test_primitives.py::test_at_the_rules_clean_and_matching` | `tests/test_primitives.py::test_one_step_under_a_rule_fails_drc`, `tests/test_primitives.py::test_w_one_step_off_fails_lvs` | `tests/test_primitives.py::test_bad_parameters_leave_an_empty_cell_and_a_clear_error` |
| readme | README as the user's manual | `README.md` | <= 150 lines, links resolve, commands run | `tests/test_readme.py::test_the_committed_readme_passes` | `tests/test_readme.py::test_one_line_over_the_limit_fails` | `tests/test_readme.py::test_a_readme_without_a_block_it_needs_is_an_error` |
| datasheet-links | the datasheets' links and layout pictures | `docs/datasheets/*.md`, `build/datasheets/*.png` (`make cells`) | every link resolves, one PNG picture linked | `tests/test_readme.py::test_every_datasheet_links_resolve_and_show_the_layout` | `tests/test_readme.py::test_a_datasheet_with_a_missing_or_broken_picture_fails` | `tests/test_readme.py::test_a_datasheet_with_a_missing_or_broken_picture_fails` |
| ung | unit noise gain bisection | extracted ORs in ngspice | the bisection's point within 1 mV of a coarse sweep | `tests/test_or_benches.py::test_bisection_matches_coarse_sweep` | `tests/test_or_benches.py::test_sweep_bracket_planted` | `tests/test_or_benches.py::test_extraction_refuses_wrong_schematic` |
| patches | planted bugs as patches | `tests/patches/*.patch` | each applies and its fault is caught | `tests/test_planted_patches.py::test_every_patch_says_it_is_a_deliberate_test_bug` | `tests/test_planted_patches.py::test_router_halo_one_step_short_is_caught_as_metal1_spacing` | `tests/test_planted_patches.py::test_a_patch_that_does_not_apply_is_an_error` |
| gds-writer | CLI GDS writer | `csr gds` | byte-identical, read back equal | `tests/test_cli_gds.py::test_output_is_byte_identical`, `tests/test_cli_gds.py::test_read_back_in_klayout_gives_the_same_shapes` | `tests/test_cli_gds.py::test_one_byte_changed_fails_the_byte_compare_and_the_read_back` | `tests/test_cli_gds.py::test_bad_input_fails_cleanly_without_a_file` |

(end of the gates)
