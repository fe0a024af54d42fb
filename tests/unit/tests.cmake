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
