# Block area: the routed spine block (flow/block/, flow/platform/upduo/) and its checks.
# Included by tests/CMakeLists.txt (UPDUO_ROOT, UPDUO_PY).  All stage1.
#
# `make` runs the flow once (build/block/, on the views and cells it regenerated; the block's
# netlist flow/block/upd_block.v instances every logic cell of spec/cells.tsv) and writes the
# reports of its checks to build/block/signoff/; each check's test passes only when
# flow/signoff/verdict.py passes that report.  The other tests need no flow run.

set(BLOCK_MK make --no-print-directory -f ${UPDUO_ROOT}/flow/block/block.mk PYTHON_EXE=${UPDUO_PY} NUM_CORES=2)
set(BLOCK_EXPECT ${UPDUO_PY} ${UPDUO_ROOT}/tests/expect_exit.py)
set(BLOCK_REPORTS ${UPDUO_ROOT}/build/block/signoff)

function(block_test name)
  add_test(NAME block.${name} COMMAND ${ARGN} WORKING_DIRECTORY ${UPDUO_ROOT})
  set_tests_properties(block.${name} PROPERTIES LABELS stage1)
endfunction()

# --- the checks of the flow's results: the reports `make` wrote ----------------------------
foreach(check
    "flow_reports_clean|flow_checks.rpt"
    "sdc_and_flow_sdc_match_spec|sdc_check.rpt"
    "sta_meets_spec_both_corners|sta_check.rpt"
    "taps_within_lu2_lu3_on_placed_rows|taps.rpt"
    "drc_magic_full_clean|drc_magic.rpt"
    "drc_klayout_mr_clean|drc_mr.rpt"
    "drc_klayout_lydrc_clean|drc_lydrc.rpt"
    "lvs_matches_routed_netlist|lvs.rpt")
  string(REPLACE "|" ";" check "${check}")
  list(GET check 0 name)
  list(GET check 1 report)
  block_test(${name} ${UPDUO_PY} ${UPDUO_ROOT}/flow/signoff/verdict.py ${BLOCK_REPORTS}/${report})
endforeach()

# --- check_sdc.py: the live constraint.sdc and the flow-written fixture (tests/fixtures/block/
# 6_final.sdc) pass; one-edit damaged copies of either (or of the spec) fail, naming the port or
# field; the ports the cases name come from flow/block/upd_block.v ------------------------------
foreach(case
    accepts_block_constraints accepts_flow_written_sdc accepts_same_values_written_otherwise
    accepts_explicit_default_waveform accepts_get_ports_bus_name accepts_get_ports_glob
    accepts_get_ports_bit_range
    rejects_changed_period rejects_swapped_corner_rc rejects_changed_derate
    rejects_max_transition_just_above rejects_max_transition_just_below
    rejects_missing_derate rejects_derate_on_cell_delay_only rejects_false_path
    rejects_real_clock rejects_changed_input_delay rejects_wrong_corner_liberty
    rejects_derate_tcl_beside_config
    rejects_driving_cell_not_in_cell_list rejects_driving_cell_tap rejects_driving_pin_an_input
    rejects_output_without_load rejects_input_without_driving_cell rejects_input_without_input_delay
    rejects_output_without_output_delay rejects_get_ports_naming_no_port
    rejects_input_delay_on_output_port rejects_port_covered_twice_with_different_values
    rejects_changed_waveform rejects_waveform_fall_just_late rejects_waveform_fall_just_early
    rejects_waveform_rise_just_late rejects_default_waveform_of_changed_period
    stops_on_nokit)
  block_test(check_sdc.${case} ${UPDUO_PY} ${UPDUO_ROOT}/tests/block/test_check_sdc.py ${case})
endforeach()

# --- the block's netlist computes its stated function (x = &(a & b), dual-rail) on the cells'
# Verilog views, spacer and valid code for all 256 inputs; damaged copies of it fail ------------
foreach(case computes_and_of_all_bits rails_swapped_fails one_inverter_on_true_rail_fails
        tree_misses_one_bit_fails output_rail_undriven_fails)
  block_test(netlist.${case} ${UPDUO_PY} ${UPDUO_ROOT}/tests/block/test_block_function.py ${case})
endforeach()

# --- check_netlist.py: the block's netlist against the function spec/block.spec states, before
# routing.  `make` wrote its report (build/block/netlist_check.rpt) and started the flow only on
# PASS; damaged copies of the netlist or the spec (build/run/block/check_netlist/<case>/) fail,
# each FAIL line the case names and no other; the output rail left undriven passes the LVS
# reference, check_flow.py and check_sdc.py; block.mk's flow does not start on it -----------------
block_test(netlist_matches_spec_function_before_routing ${UPDUO_PY} ${UPDUO_ROOT}/flow/signoff/verdict.py
  ${UPDUO_ROOT}/build/block/netlist_check.rpt)
foreach(case
    passes_block_netlist
    rejects_output_rail_undriven output_rail_undriven_passes_flow_own_checks
    mk_flow_does_not_start_on_output_rail_undriven mk_flow_starts_on_block_netlist
    rejects_cell_input_left_out rejects_dual_rail_input_written_open rejects_net_driven_twice
    rejects_top_input_pair_unused rejects_lone_port rejects_combinational_loop
    rejects_output_pair_from_two_cells rejects_rail_made_by_inverting_the_other_rail
    rejects_false_rails_crossed_between_pairs rejects_rails_through_unequal_chains
    rejects_inverted_rails_right_at_every_code
    rejects_output_rails_swapped rejects_input_pair_swapped_at_one_cell
    rejects_spec_function_changed rejects_spec_function_of_another_pair rejects_spec_function_naming_no_input
    rejects_unknown_cell rejects_tap_cell_instanced rejects_pin_the_cell_lacks rejects_bus_bit_out_of_range
    rejects_lost_comma
    evaluates_ten_input_pair_bits stops_past_ten_input_pair_bits
    stops_on_lost_semicolon stops_on_truncated_netlist stops_on_statement_not_described
    stops_on_missing_netlist stops_on_missing_function_record stops_on_garbled_function_expression
    stops_on_malformed_cell_list stops_on_missing_liberty)
  block_test(check_netlist.${case} ${UPDUO_PY} ${UPDUO_ROOT}/tests/block/test_check_netlist.py ${case})
endforeach()

# --- check_flow.py on a written ORFS work folder (build/run/block/check_flow/<case>/, from the
# block's netlist and spec/cells.tsv); one edit each ------------------------------------------
foreach(case
    passes_clean_work
    rejects_logic_cell_never_instanced rejects_tap_cell_never_placed rejects_tap_instanced_in_netlist
    rejects_master_not_in_cell_list rejects_def_instance_of_another_name
    rejects_def_count_not_components_listed rejects_unplaced_component
    rejects_buffer_class rejects_one_logic_instance_more_by_class
    rejects_one_tap_more_by_class rejects_one_tap_less_by_class
    rejects_rails_swapped_on_one_instance rejects_extra_instance_in_routed_netlist
    rejects_output_port_become_input
    rejects_stage_error rejects_utilization_just_below_one rejects_route_drc_report_not_empty
    rejects_missing_def
    stops_on_missing_netlist stops_on_malformed_cell_list)
  block_test(check_flow.${case} ${UPDUO_PY} ${UPDUO_ROOT}/tests/block/test_check_flow.py ${case})
endforeach()

# --- check_taps.py (LU.2 / LU.3 on the placed rows) on DEFs written in build/run/block/check_taps/
# <case>/: rows of the library's cells moved in 1 nm steps so the far diffusion of one kind lies
# one step past or within the limit from its one tap contact (the distance computed from the
# cells' GDS, which the report must give), the placed cells' or, with filler taps between, the
# well taps' alone; the routed block's DEF with the taps of two rows sharing a well band removed,
# or their well taps made fillers; garbled, truncated or incomplete inputs ---------------------
foreach(case
    passes_n_diffusion_just_inside_lu2 fails_n_diffusion_just_past_lu2
    passes_p_diffusion_just_inside_lu3 fails_p_diffusion_just_past_lu3
    passes_well_taps_just_inside_lu2_fillers_between fails_well_taps_just_past_lu2_fillers_between
    passes_well_taps_just_inside_lu3_fillers_between fails_well_taps_just_past_lu3_fillers_between
    fails_one_row_just_past_lu2_rest_pass
    fails_routed_block_pwell_band_taps_removed fails_routed_block_nwell_band_taps_removed
    fails_routed_block_pwell_band_well_taps_made_fillers fails_no_tap_in_block fails_truncated_def fails_garbled_units fails_units_missing
    fails_unknown_cell fails_orientation_e fails_unplaced_component fails_missing_gds)
  block_test(check_taps.${case} ${UPDUO_PY} ${UPDUO_ROOT}/tests/block/test_check_taps.py ${case})
endforeach()
# Floors below figures (tests/floors.py taps): check_taps.py's TOL_UM lies below the smallest
# farthest-point distance its search settles on the routed block (make's DEF and cells' GDS; the
# distances of make's taps.rpt among them); that distance at twice and at half fails
block_test(floors.taps_below_smallest_figure_twice_and_half_fail ${UPDUO_PY} ${UPDUO_ROOT}/tests/floors.py taps
  ${UPDUO_ROOT}/build/block/results/upduo/upd_block/base/6_final.def ${UPDUO_ROOT}/build/gds ${BLOCK_REPORTS}/taps.rpt)
# ... and test_check_taps.py's DIST_TOL below the smallest distance its distance cases compare
block_test(floors.taps_cases_below_smallest_figure_twice_and_half_fail ${UPDUO_PY} ${UPDUO_ROOT}/tests/floors.py
  taps_cases ${UPDUO_ROOT}/build/run/block/floors_taps_cases)

# --- check_sta.py on written reports (tests/cases/block/sta/<case>/; the ports of ports.v: a
# dual-rail bus in, a pair out) ---------------------------------------------------------------
foreach(case
    "passes_clean_reports|0|clean"
    "accepts_zero_slack|0|zero_slack"
    "rejects_setup_just_below_zero|1|setup_just_below_zero"
    "rejects_hold_just_below_zero|1|hold_just_below_zero"
    "rejects_slew_violation|1|slew_violation"
    "rejects_unconstrained_endpoints|1|unconstrained"
    "rejects_missing_corner|1|missing_corner"
    "rejects_swapped_rc|1|swapped_rc"
    "rejects_missing_violators_report|1|missing_violators"
    "rejects_port_without_path|1|port_unreached"
    "rejects_port_setup_just_below_zero|1|port_setup_just_below_zero"
    "rejects_port_hold_just_below_zero|1|port_hold_just_below_zero"
    "rejects_port_bit_missing|1|port_missing"
    "rejects_port_bit_twice|1|port_twice"
    "rejects_port_not_in_netlist|1|port_not_in_netlist"
    "rejects_port_wrong_direction|1|port_wrong_direction"
    "rejects_missing_port_slack_report|1|missing_port_slack")
  string(REPLACE "|" ";" case "${case}")
  list(GET case 0 name)
  list(GET case 1 code)
  list(GET case 2 dir)
  block_test(check_sta.${name} ${BLOCK_EXPECT} ${code} -- ${UPDUO_PY} ${UPDUO_ROOT}/flow/block/check_sta.py
             ${UPDUO_ROOT}/tests/cases/block/sta/${dir} ${UPDUO_ROOT}/spec/block.spec
             ${UPDUO_ROOT}/tests/cases/block/sta/ports.v)
endforeach()

# --- v2spice.py, assemble.py ------------------------------------------------------------------
set(V2SPICE_CASES ${UPDUO_ROOT}/tests/cases/block/v2spice)
block_test(v2spice_matches_golden ${UPDUO_PY} ${UPDUO_ROOT}/tests/block/test_v2spice.py chain)
block_test(v2spice_dual_rail_open_outputs_match_golden ${UPDUO_PY} ${UPDUO_ROOT}/tests/block/test_v2spice.py dual)
block_test(v2spice_rejects_cell_missing_from_cdl
  ${BLOCK_EXPECT} 2 --stderr-has upd_buf_1 -- ${UPDUO_PY} ${UPDUO_ROOT}/flow/block/v2spice.py
  ${V2SPICE_CASES}/unknown_cell.v ${V2SPICE_CASES}/cells.cdl
  ${CMAKE_CURRENT_BINARY_DIR}/block_unknown_cell.spice)
# an open input rail (written `.B_F()` or left out), an open output whose own net name is taken,
# an open output of a cell without *.PININFO: each stops, naming the pin or net
foreach(case
    "rejects_input_written_open|open_input|pin B_F unconnected"
    "rejects_input_left_out|missing_input|pin B_F unconnected"
    "rejects_open_output_net_name_taken|open_output_name_taken|net u0/X_F"
    "rejects_open_output_without_pininfo|open_output_no_pininfo|pin Y unconnected")
  string(REPLACE "|" ";" case "${case}")
  list(GET case 0 name)
  list(GET case 1 file)
  list(GET case 2 text)
  block_test(v2spice_${name} ${BLOCK_EXPECT} 2 --stderr-has "${text}" -- ${UPDUO_PY}
    ${UPDUO_ROOT}/flow/block/v2spice.py ${V2SPICE_CASES}/${file}.v ${V2SPICE_CASES}/dual.cdl
    ${CMAKE_CURRENT_BINARY_DIR}/block_v2spice_${file}.spice)
endforeach()
block_test(assemble_builds_platform_from_kit_and_template ${UPDUO_PY} ${UPDUO_ROOT}/tests/block/test_assemble.py)

# --- every entry point stops on an unknown kit, naming it -------------------------------------
set(BLOCK_NOKIT ${BLOCK_EXPECT} 2 --stderr-has nokit --env PDK=nokit --)
block_test(mk_stops_on_nokit ${BLOCK_NOKIT} ${BLOCK_MK} block)
block_test(assemble_stops_on_nokit ${BLOCK_NOKIT} ${UPDUO_PY} ${UPDUO_ROOT}/flow/platform/upduo/assemble.py
  ${CMAKE_CURRENT_BINARY_DIR}/block_nokit_platform)
block_test(check_sta_stops_on_nokit ${BLOCK_NOKIT} ${UPDUO_PY} ${UPDUO_ROOT}/flow/block/check_sta.py
  ${UPDUO_ROOT}/tests/cases/block/sta/clean)
block_test(check_taps_stops_on_nokit ${BLOCK_NOKIT} ${UPDUO_PY} ${UPDUO_ROOT}/flow/block/check_taps.py
  ${UPDUO_ROOT}/build/block/results/upduo/upd_block/base/6_final.def ${UPDUO_ROOT}/build/gds
  ${CMAKE_CURRENT_BINARY_DIR}/block_nokit_taps.rpt)
block_test(check_netlist_stops_on_nokit ${BLOCK_NOKIT} ${UPDUO_PY} ${UPDUO_ROOT}/flow/block/check_netlist.py
  ${CMAKE_CURRENT_BINARY_DIR}/block_nokit_netlist.rpt)
block_test(check_flow_stops_on_nokit ${BLOCK_NOKIT} ${UPDUO_PY} ${UPDUO_ROOT}/flow/block/check_flow.py build
  ${UPDUO_ROOT}/flow/block/upd_block.v ${CMAKE_CURRENT_BINARY_DIR}/block_nokit_flow.rpt)
block_test(v2spice_stops_on_nokit ${BLOCK_NOKIT} ${UPDUO_PY} ${UPDUO_ROOT}/flow/block/v2spice.py
  ${UPDUO_ROOT}/tests/cases/block/v2spice/chain.v ${UPDUO_ROOT}/tests/cases/block/v2spice/cells.cdl
  ${CMAKE_CURRENT_BINARY_DIR}/block_nokit.spice)
block_test(signoff_gds_stops_on_nokit ${BLOCK_NOKIT} ${UPDUO_PY} ${UPDUO_ROOT}/flow/block/signoff_gds.py in.gds
  ${CMAKE_CURRENT_BINARY_DIR}/block_nokit.gds)
