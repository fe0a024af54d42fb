# Views and library gates: LEF from the layout, SITE and tracks views from the template, .mag round trip, not-a-kit-cell, bad input.
foreach(case lef_matches_layout lef_pin_moved_off_shape_is_caught lef_pin_one_grid_past_shape_is_caught
        lef_pin_landing_one_grid_short_is_caught lef_pin_shrunk_inside_shape_passes_shape_check
        tech_views_match_template tech_lef_site_height_changed_is_caught tech_lef_site_width_changed_is_caught
        tracks_met1_pitch_changed_is_caught lef_site_other_than_tlef_is_caught cells_list_matches_generators
        not_kit_cells_differ not_kit_catches_renamed_kit_cell not_kit_catches_kit_cell_in_every_orientation
        not_kit_catches_kit_cell_at_site_offset not_kit_catches_kit_cell_aligned_right
        not_kit_never_counts_an_empty_kit_cell_as_equal not_kit_passes_kit_cell_with_one_shape_changed mag_matches_gds verilog_matches_liberty_and_function
        verilog_halved_delay_is_caught verilog_wrong_function_is_caught nokit_stops_every_script
        unknown_cell_is_named release_refuses_with_unmet_rows)
  add_test(NAME views.${case}
    COMMAND ${UPDUO_PY} ${CMAKE_CURRENT_LIST_DIR}/test_views.py ${case} ${PROJECT_BINARY_DIR}/run/views/${case}
    WORKING_DIRECTORY ${UPDUO_ROOT})
  set_tests_properties(views.${case} PROPERTIES LABELS stage1)
endforeach()
# Floors below figures (tests/floors.py dbu): not_kit.py's database-unit check (1e-12 um) lies
# below the unit of every GDS it reads (our cells', the kit's libraries); that unit at twice and
# at half fails
add_test(NAME views.floors.dbu_below_smallest_figure_twice_and_half_fail
  COMMAND ${UPDUO_PY} ${UPDUO_ROOT}/tests/floors.py dbu ${PROJECT_BINARY_DIR}/run/views/floors_dbu
  WORKING_DIRECTORY ${UPDUO_ROOT})
set_tests_properties(views.floors.dbu_below_smallest_figure_twice_and_half_fail PROPERTIES LABELS stage1)
