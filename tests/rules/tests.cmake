# Rule table (tech/<kit>.rules): every entry against the kit's own tech files, and bad input;
# the template against its definition (below).
# Damaged copies of the table are written to build/run/rules/damaged/.

add_test(NAME rules.table_matches_kit_tech_files
         COMMAND ${UPDUO_PY} tests/rules/check_rules.py
         WORKING_DIRECTORY ${UPDUO_ROOT})
set_tests_properties(rules.table_matches_kit_tech_files PROPERTIES LABELS stage1)

# rules_cases(SCRIPT name id name id ...): one ctest rules.<name> per pair, running SCRIPT <id>.
function(rules_cases script)
  set(_pairs ${ARGN})
  list(LENGTH _pairs _n)
  math(EXPR _last "${_n} - 1")
  foreach(_i RANGE 0 ${_last} 2)
    math(EXPR _j "${_i} + 1")
    list(GET _pairs ${_i} _name)
    list(GET _pairs ${_j} _id)
    add_test(NAME rules.${_name} COMMAND ${UPDUO_PY} ${script} ${_id} WORKING_DIRECTORY ${UPDUO_ROOT})
    set_tests_properties(rules.${_name} PROPERTIES LABELS stage1)
  endforeach()
endfunction()

# <ctest name suffix> <unittest id in tests/rules/test_tables.py>
set(UPDUO_RULES_CASES
  reader_rejects_malformed_layer_row        ReaderRejects.test_malformed_layer_row
  reader_rejects_malformed_rule_row         ReaderRejects.test_malformed_rule_row
  reader_rejects_unknown_record             ReaderRejects.test_unknown_record
  reader_rejects_duplicate_rule             ReaderRejects.test_duplicate_rule
  reader_rejects_duplicate_layer            ReaderRejects.test_duplicate_layer
  reader_rejects_non_numeric_rule_value     ReaderRejects.test_non_numeric_rule_value
  reader_rejects_non_numeric_layer_number   ReaderRejects.test_non_numeric_layer_number
  check_stops_naming_nokit                  CheckerStops.test_nokit
  check_stops_on_malformed_table            CheckerStops.test_malformed_table
  check_fails_value_0.005_above_kit         DamagedTableFails.test_value_0_005_above
  check_fails_value_0.005_below_kit         DamagedTableFails.test_value_0_005_below
  check_fails_value_of_other_kit_context    DamagedTableFails.test_value_of_other_context
  check_fails_changed_gds_datatype          DamagedTableFails.test_gds_datatype_changed
)
rules_cases(tests/rules/test_tables.py ${UPDUO_RULES_CASES})

# The template against its definition (tests/rules/check_template.py): the repository passes,
# just-inside copies pass, one damaged copy per value fails naming it (build/run/rules/template/).
# The checker reads build/gds (make cells) and the committed views.
# <ctest name suffix> <unittest id in tests/rules/test_template.py>
set(UPDUO_TEMPLATE_CASES
  template_matches_definition                     Passes.test_pristine
  template_height_written_4.080_passes            Passes.test_height_written_4_080
  template_logic_nfet_w_exactly_0.36_passes       Passes.test_nfet_w_exactly_0_36
  template_fails_height_4.085                     DamagedCopyFails.test_template_height
  template_fails_tracks_13                        DamagedCopyFails.test_template_tracks
  template_fails_track_pitch_y_0.345              DamagedCopyFails.test_template_track_pitch_y
  template_fails_track_offset_y_0.175             DamagedCopyFails.test_template_track_offset_y
  template_fails_track_pitch_x_0.465              DamagedCopyFails.test_template_track_pitch_x
  template_fails_track_offset_x_0.235             DamagedCopyFails.test_template_track_offset_x
  template_fails_site_width_0.465                 DamagedCopyFails.test_template_site_width
  template_fails_rail_width_0.30                  DamagedCopyFails.test_template_rail_width_0_30
  template_fails_rules_areaid_sc_datatype_5       DamagedCopyFails.test_rules_areaid_sc_datatype
  template_fails_rules_difftap.2_0.355            DamagedCopyFails.test_rules_difftap_2
  template_fails_rules_poly.1a_0.155              DamagedCopyFails.test_rules_poly_1a
  template_fails_cdl_logic_nfet_w_0.355           DamagedCopyFails.test_cdl_nfet_w_0_355
  template_fails_cdl_logic_pfet_l_0.155           DamagedCopyFails.test_cdl_pfet_l_0_155
  template_fails_cdl_logic_special_nfet_model     DamagedCopyFails.test_cdl_other_model
  template_fails_lef_size_height_4.085            DamagedCopyFails.test_lef_size_height
  template_fails_lef_site_name_unithd             DamagedCopyFails.test_lef_site_name
  template_fails_lef_vpwr_rail_width_0.46         DamagedCopyFails.test_lef_rail_width
  template_fails_tlef_site_size_height_4.085      DamagedCopyFails.test_tlef_site_size
  template_fails_tracks_met1_pitch_0.345          DamagedCopyFails.test_tracks_met1_pitch
  template_fails_gds_pin_label_0.005_off_grid     DamagedCopyFails.test_gds_pin_label_off_grid
  template_fails_gds_vpwr_rail_width_0.47         DamagedCopyFails.test_gds_rail_width
  template_fails_gds_areaid_sc_0.005_short        DamagedCopyFails.test_gds_areaid_sc_short
  template_check_stops_naming_nokit               CheckerStops.test_nokit
  template_check_stops_on_missing_gds             CheckerStops.test_missing_gds
)
rules_cases(tests/rules/test_template.py ${UPDUO_TEMPLATE_CASES})
