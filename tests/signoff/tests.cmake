# Sign-off: every check on each cell's row (tap | cell | tap) and on the abutment array, damaged
# copies that must be caught, bad input, and the function test's tolerance gates.
# Reads what `make` made (build/gds/<top>.gds and <top>.place, the sign-off reports of
# build/signoff/<top>/); `make check` runs `make` before ctest.  A check's test reads its report;
# only the damaged copies and the cases run the checks here.
# Cells, kinds and CI stages come from spec/cells.tsv; a row's tests carry its cell's stage.
# Each test works in build/run/signoff/ctest/<test name>/ (emptied first) so parallel jobs
# never share a folder.  Every test claims one processor: the lydrc deck says threads(4), but in
# its deep mode it runs on one core (the array: 74.1 s wall, 73.6 s user + 1.3 s sys on two cores
# free, `time drc_klayout.sh build/gds/array.gds array lydrc`, at d43066d).

set(SIGNOFF_PY ${UPDUO_PY} ${CMAKE_CURRENT_LIST_DIR}/test_signoff.py)
set(SIGNOFF_RUN ${UPDUO_ROOT}/build/run/signoff/ctest)
set(SIGNOFF_CHECKS drc_magic drc_klayout_mr drc_klayout_lydrc lvs function_tt function_ss)
set(PINCAP_PY ${UPDUO_PY} ${CMAKE_CURRENT_LIST_DIR}/test_pincap.py)
set(LOST_PY ${UPDUO_PY} ${CMAKE_CURRENT_LIST_DIR}/test_lost_elements.py)
set(CANON_PY ${UPDUO_PY} ${CMAKE_CURRENT_LIST_DIR}/test_canonical.py)

# Case cells of the sign-off tests (tests/cases/signoff/pincap_cells.cdl), drawn by the layout
# engine in a program of their own: registered there only, never in upduo-gen.
add_executable(case_cells ${CMAKE_CURRENT_LIST_DIR}/case_cells.cpp $<TARGET_OBJECTS:upduo_cells>)
target_link_libraries(case_cells PRIVATE upduo_core)

function(signoff_test name stage)
  add_test(NAME signoff.${name} COMMAND ${ARGN} WORKING_DIRECTORY ${UPDUO_ROOT})
  set_tests_properties(signoff.${name} PROPERTIES LABELS stage${stage})
endfunction()

# a check's test reads the report `make` wrote
function(signoff_checks top stage)
  foreach(check ${SIGNOFF_CHECKS})
    signoff_test(${top}.${check} ${stage} ${SIGNOFF_PY} check ${check} ${top} ${SIGNOFF_RUN}/${top}.${check})
  endforeach()
endfunction()

# cell rows, from spec/cells.tsv: "<cell> <kind> <stage>" (re-read when it changes)
set_property(DIRECTORY APPEND PROPERTY CMAKE_CONFIGURE_DEPENDS ${UPDUO_ROOT}/spec/cells.tsv)
file(STRINGS ${UPDUO_ROOT}/spec/cells.tsv _rows REGEX "^[A-Za-z_]")
foreach(_row ${_rows})
  string(REGEX REPLACE "[ \t]+" ";" _f "${_row}")
  list(GET _f 0 _cell)
  list(GET _f 1 _kind)
  list(GET _f 2 _stage)
  set(_top row_${_cell})
  signoff_checks(${_top} ${_stage})
  if(_kind STREQUAL "tap")
    set(_cases ntap_contacts_removed_fail_function_tt)
  else()
    set(_cases li_spacing_caught_by_magic li_spacing_caught_by_klayout_mr li_spacing_caught_by_klayout_lydrc
               li_spacing_at_rule_passes_magic li_spacing_at_rule_passes_klayout_mr li_spacing_at_rule_passes_klayout_lydrc
               gate_contact_removed_fails_lvs drain_cut_fails_lvs drain_cut_fails_function_tt
               wrong_width_in_schematic_fails_lvs length_one_grid_step_longer_in_schematic_fails_lvs
               width_one_grid_step_narrower_in_layout_fails_lvs parallel_split_in_schematic_fails_lvs
               swapped_pin_labels_fail_lvs)
  endif()
  # dual-rail cells (docs/conventions.md: upd_<wddl|sabl|ddom>_...): the B rails exchanged in the
  # layout alone (LVS) and in the schematic with the layout following it (function)
  if(_cell MATCHES "^upd_(wddl|sabl|ddom)_")
    list(APPEND _cases b_rails_swapped_in_layout_fail_lvs
                       b_rails_swapped_in_schematic_layout_follows_passes_lvs_fails_function_tt)
  endif()
  foreach(_case ${_cases})
    signoff_test(${_top}.damaged.${_case} ${_stage} ${SIGNOFF_PY} ${_case} ${_top} ${SIGNOFF_RUN}/${_top}.${_case})
  endforeach()
  # the pin-capacitance gate on the lone logic cell (spec/pincap.spec; a pin above ratio_max passes
  # the test only as its spec/unmet.tsv row records it), and a gate contact removed (the ratio
  # falls below ratio_min)
  if(_kind STREQUAL "logic")
    signoff_test(${_cell}.pincap_tt ${_stage} ${PINCAP_PY} check ${_cell} ${SIGNOFF_RUN}/${_cell}.pincap_tt)
    signoff_test(${_cell}.damaged.gate_contact_removed_fails_pincap ${_stage} ${PINCAP_PY}
                 gate_contact_removed_fails_pincap ${_cell} ${SIGNOFF_RUN}/${_cell}.gate_contact_removed_fails_pincap)
    # an extraction of the row that lost a whole class of elements (tests/rc_damage.py): the
    # function test and the LVS decision name the class first, before anything else is judged
    foreach(_case function_names_rc_netlist_without_capacitors_first function_names_rc_netlist_without_resistors_first
            lvs_names_layout_netlist_without_devices_first)
      signoff_test(${_top}.damaged.${_case} ${_stage} ${LOST_PY} ${_case} ${_top} ${SIGNOFF_RUN}/${_top}.${_case})
    endforeach()
  endif()
endforeach()

# the abutment array (every cell beside every cell in N, FN, FS and S, each pair over its mirror
# across both rails, one tap alone; docs/template.md) and the damaged copies only it can show:
# an npc edge that breaks npc.2 only at a mirrored abutment, and tap implants that touch another
# cell's corner to corner across a shared rail (Magic sees neither; both KLayout decks do)
# the array's checks (the reports `make` wrote)
signoff_checks(array 1)
foreach(_case mirrored_npc_edge_caught_by_klayout_mr mirrored_npc_edge_caught_by_klayout_lydrc
        mirrored_npc_edge_at_rule_passes_magic mirrored_npc_edge_at_rule_passes_klayout_mr
        mirrored_npc_edge_at_rule_passes_klayout_lydrc
        tap_implants_reaching_rails_caught_by_klayout_mr tap_implants_reaching_rails_caught_by_klayout_lydrc)
  signoff_test(array.damaged.${_case} 1 ${SIGNOFF_PY} ${_case} array ${SIGNOFF_RUN}/array.${_case})
  # the DRC decks on the whole array are the long sign-off tests: ctest starts them early
  set_tests_properties(signoff.array.damaged.${_case} PROPERTIES COST 100)
endforeach()

# no generated top needed (unknown_top_is_named and netgen_setup_copy_changes_only_mosfet_tolerances
# read row_upd_inv_1 only as a valid GDS)
foreach(_case nokit_stops_every_signoff_script unknown_top_is_named bad_placement_is_named
        wrappers_match_golden lyrdb_items_are_counted netgen_setup_copy_changes_only_mosfet_tolerances
        device_sizes_are_read_exactly)
  signoff_test(${_case} 1 ${SIGNOFF_PY} ${_case} - ${SIGNOFF_RUN}/${_case})
endforeach()

# function-test gates: just inside / just past each limit (unittest ids)
foreach(_id Settle.test_high_just_inside_passes Settle.test_high_just_past_fails
        Settle.test_low_just_inside_passes Settle.test_low_just_past_fails
        Ties.test_well_just_inside_below_passes Ties.test_well_just_past_below_fails
        Ties.test_well_just_inside_above_passes Ties.test_well_just_past_above_fails
        Ties.test_substrate_just_inside_above_passes Ties.test_substrate_just_past_above_fails
        Ties.test_substrate_just_inside_below_passes Ties.test_substrate_just_past_below_fails
        Ties.test_leak_just_inside_above_passes Ties.test_leak_just_past_above_fails
        Ties.test_leak_just_inside_below_passes Ties.test_leak_just_past_below_fails)
  string(REGEX REPLACE "^[A-Za-z]+\\.test_" "" _n ${_id})
  string(REGEX REPLACE "\\..*" "" _c ${_id})
  string(TOLOWER ${_c} _c)
  signoff_test(gate.${_c}_${_n} 1 ${UPDUO_PY} ${CMAKE_CURRENT_LIST_DIR}/test_function_gates.py ${_id})
endforeach()

# pin-capacitance gate: just past / just inside each limit (relative), the spec against issue 6,
# bad input (no generated top needed beyond build/gds/upd_inv_1.gds and upd_tap_1.gds)
foreach(_case pincap_ratio_just_past_max_fails pincap_ratio_just_inside_max_passes
        pincap_ratio_just_below_min_fails pincap_ratio_just_above_min_passes pincap_ratio_at_limits_passes
        pincap_no_schematic_capacitance_fails)
  signoff_test(gate.${_case} 1 ${PINCAP_PY} ${_case} - ${SIGNOFF_RUN}/gate.${_case})
endforeach()
foreach(_case pincap_spec_holds_issue_limits pincap_bad_input_is_named)
  signoff_test(${_case} 1 ${PINCAP_PY} ${_case} - ${SIGNOFF_RUN}/${_case})
endforeach()

# The stub cases need a base below ratio_max, which no library cell is: the case cell
# tst_pincap_inv (tests/cases/signoff/pincap_cells.cdl, drawn by case_cells) is generated by a
# fixture test into its own folder (row Magic-DRC clean, its pin below both windows); a stub on
# its input pin, sized from a linear fit, lands the ratio just past / just inside ratio_max.
set(PINCAP_CASE_DIR ${SIGNOFF_RUN}/tst_pincap_inv.case_cell)
signoff_test(tst_pincap_inv.case_cell_drc_and_lvs_clean_with_fingers_below_windows 1 ${PINCAP_PY} case_cell tst_pincap_inv
             ${PINCAP_CASE_DIR} --bin $<TARGET_FILE:case_cells>)
set_tests_properties(signoff.tst_pincap_inv.case_cell_drc_and_lvs_clean_with_fingers_below_windows PROPERTIES FIXTURES_SETUP tst_pincap_inv)
foreach(_case pin_stub_just_past_limit_fails_pincap pin_stub_just_inside_limit_passes_pincap)
  signoff_test(tst_pincap_inv.damaged.${_case} 1 ${PINCAP_PY} ${_case} tst_pincap_inv ${SIGNOFF_RUN}/tst_pincap_inv.${_case}
               --base ${PINCAP_CASE_DIR}/row_tst_pincap_inv.gds --cdl ${UPDUO_ROOT}/tests/cases/signoff/pincap_cells.cdl)
  set_tests_properties(signoff.tst_pincap_inv.damaged.${_case} PROPERTIES FIXTURES_REQUIRED tst_pincap_inv)
endforeach()
signoff_test(case_cells_bad_input_is_named 1 ${PINCAP_PY} case_cells_bad_input_is_named - ${SIGNOFF_RUN}/case_cells_bad_input_is_named
             --bin $<TARGET_FILE:case_cells>)

# spec/unmet.tsv (scripts/upduo/unmet.py) as the pin-capacitance check holds a pin to it: the
# measured ratio against the recorded one just past / just inside / at the tolerance on each side,
# stale rows, pins past the limit with and without a row, a pin below ratio_min never passes, the
# row's limit and report are the gate's; malformed files named by file:line; the list's own rows
foreach(_case unmet_ratio_worse_just_past_tolerance_fails unmet_ratio_worse_just_inside_tolerance_passes
        unmet_ratio_better_just_past_tolerance_fails unmet_ratio_better_just_inside_tolerance_passes
        unmet_ratio_at_tolerance_passes unmet_row_of_pin_within_limits_fails
        unmet_pin_just_past_limit_without_row_fails unmet_pin_just_past_limit_with_row_passes
        unmet_row_never_passes_pin_below_min unmet_row_of_other_limit_or_report_fails)
  signoff_test(gate.${_case} 1 ${PINCAP_PY} ${_case} - ${SIGNOFF_RUN}/gate.${_case})
endforeach()
foreach(_case unmet_malformed_file_is_named unmet_pincap_rows_name_logic_cell_inputs)
  signoff_test(${_case} 1 ${PINCAP_PY} ${_case} - ${SIGNOFF_RUN}/${_case})
endforeach()

# Floors below figures (tests/floors.py): the DC tie test's TIE_V and LEAK_A lie below the
# smallest rail voltage and pull current they are applied to in the tie reports `make` wrote (a
# figure at twice and at half fails; the substrate probe's zero rail fails at the smallest
# non-zero one), and spec/unmet.tsv's tolerance below the smallest recorded pin-capacitance ratio.
signoff_test(floors.ties_below_smallest_figure_twice_and_half_fail 1
             ${UPDUO_PY} ${UPDUO_ROOT}/tests/floors.py ties)
signoff_test(floors.unmet_tolerance_below_smallest_figure_twice_and_half_fail 1
             ${UPDUO_PY} ${UPDUO_ROOT}/tests/floors.py unmet)

# An extraction that lost a whole class of elements (scripts/upduo/spice.py): the judgement's own
# cases at the edge of each class, every R+C netlist `make` extracted whole, and the pin-capacitance
# gate on every logic cell's netlist without its capacitors, without its resistors, with its
# capacitors zero-valued (issue 15: the class named first, no "stale row" or "lost gate"), and with
# only the last logic cell's capacitors lost (only that cell fails)
foreach(_case extraction_classes_lost_are_named every_rc_netlist_of_make_holds_its_element_classes)
  signoff_test(${_case} 1 ${LOST_PY} ${_case} - ${SIGNOFF_RUN}/${_case})
endforeach()
foreach(_case pincap_names_rc_netlist_without_capacitors_first pincap_names_rc_netlist_without_resistors_first
        pincap_names_rc_netlist_with_zero_valued_capacitors_first
        pincap_fails_only_the_cell_whose_rc_netlist_lost_its_capacitors)
  signoff_test(${_case} 1 ${PINCAP_PY} ${_case} - ${SIGNOFF_RUN}/${_case})
endforeach()

# Extracted netlists in one canonical form (scripts/upduo/spice.py, canonical; extract.sh writes
# every netlist so; flow/signoff/README.md trap 13): a cell extracted twice into two run folders
# gives byte-identical netlists (rc and lvs), the rc one also `make`'s; copies written as Magic
# would (elements shuffled, nodes of R/C swapped, split nodes renumbered; fixed seeds) give one
# canonical text; the canonical text is a fixed point; unreadable netlists are refused (also by
# extract.sh, a planted fault); every R+C netlist of `make` is the canonical text of Magic's own
# and the same circuit
foreach(_cell upd_inv_1 upd_wddl_and2_1)
  signoff_test(${_cell}.extraction_twice_is_byte_identical 1 ${CANON_PY} extraction_twice_is_byte_identical ${_cell}
               ${SIGNOFF_RUN}/${_cell}.extraction_twice_is_byte_identical)
endforeach()
foreach(_case canonical_netlist_ignores_element_order canonical_netlist_is_a_fixed_point
        canonical_netlist_refuses_unreadable_netlist extract_refuses_netlist_it_cannot_canonicalize
        every_netlist_of_make_is_canonical_and_the_same_circuit)
  signoff_test(${_case} 1 ${CANON_PY} ${_case} - ${SIGNOFF_RUN}/${_case})
endforeach()

set(EXPECT ${UPDUO_PY} ${UPDUO_ROOT}/tests/expect_exit.py)
# verdict.py, which the tests of make's reports go by: a report passes only when it exists and its
# last line is "total: 0" or "result: PASS"; one failing, missing, empty, cut short or garbled
# report among passing ones fails the lot, in either order (tests/cases/signoff/verdict/)
set(VERDICT ${UPDUO_PY} ${UPDUO_ROOT}/flow/signoff/verdict.py)
set(VCASES ${UPDUO_ROOT}/tests/cases/signoff/verdict)
foreach(_case
    "verdict_passes_clean_drc_and_lvs_reports|0|drc_clean.rpt;lvs_pass.rpt"
    "verdict_fails_drc_report_with_one_error|1|drc_clean.rpt;drc_one_error.rpt"
    "verdict_fails_drc_report_with_one_error_listed_first|1|drc_one_error.rpt;drc_clean.rpt"
    "verdict_fails_lvs_report_result_fail|1|lvs_pass.rpt;lvs_fail.rpt"
    "verdict_fails_report_whose_total_is_not_its_last_line|1|drc_total_not_last.rpt"
    "verdict_fails_report_cut_short_before_its_result|1|function_cut_short.rpt"
    "verdict_fails_empty_report|1|empty.rpt"
    "verdict_fails_misspelt_result|1|result_misspelt.rpt"
    "verdict_fails_missing_report|1|drc_clean.rpt;no_such_report.rpt")
  string(REPLACE "|" ";" _case "${_case}")
  list(GET _case 0 _name)
  list(GET _case 1 _code)
  list(SUBLIST _case 2 -1 _files)
  list(TRANSFORM _files PREPEND ${VCASES}/)
  signoff_test(gate.${_name} 1 ${EXPECT} ${_code} -- ${VERDICT} ${_files})
endforeach()

# R+C sanity gate (extract.sh rc refuses a netlist with a negative capacitor, in any .subckt)
signoff_test(rc_negative_capacitor_is_refused 1 ${EXPECT} 1 --stderr-has "negative capacitance: C0 A VNB -3.62003f"
  -- ${UPDUO_PY} ${UPDUO_ROOT}/flow/signoff/rc_sane.py ${UPDUO_ROOT}/tests/cases/signoff/rc_negative_cap.spice)
signoff_test(rc_negative_capacitor_just_past_floor_is_refused 1 ${EXPECT} 1 --stderr-has "negative capacitance: C0 VGND.t0 VNB -0.011f"
  -- ${UPDUO_PY} ${UPDUO_ROOT}/flow/signoff/rc_sane.py ${UPDUO_ROOT}/tests/cases/signoff/rc_negative_cap_past_floor.spice)
signoff_test(rc_negative_capacitor_at_floor_passes 1 ${EXPECT} 0
  -- ${UPDUO_PY} ${UPDUO_ROOT}/flow/signoff/rc_sane.py ${UPDUO_ROOT}/tests/cases/signoff/rc_negative_cap_at_floor.spice)
signoff_test(rc_negative_capacitor_in_hierarchical_netlist_is_refused 1 ${EXPECT} 1 --stderr-has "negative capacitance: C2 VPWR VGND -0.42165f"
  -- ${UPDUO_PY} ${UPDUO_ROOT}/flow/signoff/rc_sane.py ${UPDUO_ROOT}/tests/cases/signoff/rc_negative_cap_in_parent.spice)
# extract.sh refuses a hierarchical R+C netlist (planted: extract.tcl without its flat copy; trap
# 12 of flow/signoff/README.md): a row with a logic cell for its .subckt blocks, the row of taps
# for the negative capacitor that hierarchy leaves between VPWR and VGND
signoff_test(row_upd_inv_1.damaged.hierarchical_rc_netlist_is_refused 1 ${SIGNOFF_PY}
             hierarchical_rc_netlist_is_refused row_upd_inv_1 ${SIGNOFF_RUN}/row_upd_inv_1.hierarchical_rc)
signoff_test(row_upd_tap_1.damaged.hierarchical_rc_netlist_of_taps_is_refused_for_its_negative_capacitor 1 ${SIGNOFF_PY}
             hierarchical_rc_netlist_of_taps_is_refused_for_its_negative_capacitor row_upd_tap_1
             ${SIGNOFF_RUN}/row_upd_tap_1.hierarchical_rc)
signoff_test(rc_positive_capacitors_pass 1 ${EXPECT} 0
  -- ${UPDUO_PY} ${UPDUO_ROOT}/flow/signoff/rc_sane.py ${UPDUO_ROOT}/tests/cases/signoff/rc_positive_caps.spice)
