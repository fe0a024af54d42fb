# C++ core unit tests and the generator's command-line contract.
add_executable(test_core ${CMAKE_CURRENT_LIST_DIR}/test_core.cpp $<TARGET_OBJECTS:upduo_cells>)
target_link_libraries(test_core PRIVATE upduo_core)
set(UNIT_TMP ${PROJECT_BINARY_DIR}/run/unit)
file(MAKE_DIRECTORY ${UNIT_TMP})
add_test(NAME unit.core COMMAND test_core ${UPDUO_ROOT} ${UNIT_TMP})
# the layout engine's contracts (schematic, rows, router, pins, the mirror), one case each
add_executable(test_engine ${CMAKE_CURRENT_LIST_DIR}/test_engine.cpp $<TARGET_OBJECTS:upduo_cells>)
target_link_libraries(test_engine PRIVATE upduo_core)
file(MAKE_DIRECTORY ${UNIT_TMP}/engine)
add_test(NAME unit.engine COMMAND test_engine ${UPDUO_ROOT} ${UNIT_TMP}/engine)
set_tests_properties(unit.engine PROPERTIES LABELS stage1)
# the engine's edge keep-outs: each layer at each edge of the cell, one test a case (test_edges.cpp)
add_executable(test_edges ${CMAKE_CURRENT_LIST_DIR}/test_edges.cpp $<TARGET_OBJECTS:upduo_cells>)
target_link_libraries(test_edges PRIVATE upduo_core)
file(MAKE_DIRECTORY ${UNIT_TMP}/edges)
foreach(_case engine_keeps_npc_half_spacing_from_left_edge engine_keeps_npc_half_spacing_from_right_edge
              engine_keeps_diff_half_spacing_from_left_edge engine_keeps_diff_half_spacing_from_right_edge
              engine_keeps_tap_half_spacing_from_left_edge engine_keeps_tap_half_spacing_from_right_edge
              engine_refuses_poly_closer_than_half_spacing_to_left_edge engine_keeps_poly_half_spacing_from_right_edge
              engine_keeps_poly_half_spacing_from_bottom_edge engine_keeps_poly_half_spacing_from_top_edge
              engine_refuses_li1_closer_than_half_spacing_to_left_edge engine_keeps_li1_half_spacing_from_right_edge
              engine_keeps_li1_li3_clear_of_bottom_rail engine_keeps_li1_li3_clear_of_top_rail
              engine_refuses_licon1_closer_than_half_spacing_to_left_edge engine_keeps_licon1_half_spacing_from_right_edge
              engine_refuses_met1_closer_than_half_spacing_to_left_edge engine_keeps_met1_half_spacing_from_right_edge
              engine_refuses_mcon_closer_than_half_spacing_to_left_edge engine_keeps_mcon_half_spacing_from_right_edge
              library_cells_keep_every_layer_out_of_both_edges)
  add_test(NAME unit.${_case} COMMAND test_edges ${UPDUO_ROOT} ${UNIT_TMP}/edges/${_case} ${_case})
  set_tests_properties(unit.${_case} PROPERTIES LABELS stage1)
  file(MAKE_DIRECTORY ${UNIT_TMP}/edges/${_case})
endforeach()
# ... and catch a damaged engine: a planted fault (tests/cases/unit/engine_*.patch) applied to a
# copy of src/ in the run folder, test_edges built from it (two jobs), the named edge's test must
# fail there and the other edge's pass.
foreach(_case engine_npc_keepout_left_edge engine_npc_keepout_right_edge)
  add_test(NAME unit.damaged_${_case}_fails_only_its_edge_test
    COMMAND ${UPDUO_PY} ${CMAKE_CURRENT_LIST_DIR}/test_planted_engine.py ${_case} ${UNIT_TMP}/planted_${_case}
    WORKING_DIRECTORY ${UPDUO_ROOT})
  set_tests_properties(unit.damaged_${_case}_fails_only_its_edge_test PROPERTIES LABELS stage1 PROCESSORS 2 COST 60)
endforeach()

set(GEN $<TARGET_FILE:upduo-gen>)
set(CLI ${CMAKE_CURRENT_LIST_DIR}/cli.sh)
foreach(case two_runs_identical_gds unknown_cell nokit nokit_under_pdk_root malformed_rules unknown_option
             unknown_model_in_schematic_names_file_line)
  add_test(NAME unit.cli.${case} COMMAND bash ${CLI} ${case} ${GEN} ${UPDUO_ROOT} ${UNIT_TMP}/cli_${case})
endforeach()
set_tests_properties(unit.core unit.cli.two_runs_identical_gds unit.cli.unknown_cell unit.cli.nokit unit.cli.nokit_under_pdk_root
  unit.cli.malformed_rules unit.cli.unknown_option unit.cli.unknown_model_in_schematic_names_file_line PROPERTIES LABELS stage1)

# Every entry point (upduo-gen, the Makefiles, every script with a main, found from the tree)
# stops with exit 2 on an unknown kit and on a PDK_ROOT without the kit, naming it, writing nothing.
foreach(case nokit_name nokit_under_pdk_root)
  add_test(NAME unit.every_entry_point_stops_on_${case}
    COMMAND ${UPDUO_PY} ${CMAKE_CURRENT_LIST_DIR}/test_entry_points.py ${case} ${UNIT_TMP}/entry_points_${case}
    WORKING_DIRECTORY ${UPDUO_ROOT})
  set_tests_properties(unit.every_entry_point_stops_on_${case} PROPERTIES LABELS stage1)
endforeach()

# The Makefile keeps no product a check refused: a planted fault (tests/cases/unit/*.patch, applied
# to a copy of flow/signoff in the run folder) makes the extraction recipe fail; no target is
# left, and the next make, with the fault taken out, runs the recipe again (needs `make`'s
# build/gds/upd_inv_1.gds).
foreach(case refused_netlist_leaves_no_target_and_is_remade target_written_before_refusal_is_deleted_and_remade)
  add_test(NAME unit.make.${case}
    COMMAND ${UPDUO_PY} ${CMAKE_CURRENT_LIST_DIR}/test_make.py ${case} ${UNIT_TMP}/make_${case}
    WORKING_DIRECTORY ${UPDUO_ROOT})
  set_tests_properties(unit.make.${case} PROPERTIES LABELS stage1)
endforeach()
