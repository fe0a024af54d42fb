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

# Floors below figures (tests/floors.py): check_rules.py's same() has no absolute floor; the
# smallest rule value at twice and at half fails, a rule of 0 (ct.4) fails at the smallest other.
add_test(NAME rules.floors.same_below_smallest_figure_twice_and_half_fail
         COMMAND ${UPDUO_PY} tests/floors.py rules WORKING_DIRECTORY ${UPDUO_ROOT})
set_tests_properties(rules.floors.same_below_smallest_figure_twice_and_half_fail PROPERTIES LABELS stage1)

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

# Both template readers hold every key to the rule or definition that binds it (docs/template.md,
# "What binds each key"): per case a copy of spec/template.spec with a few values moved
# (tests/rules/test_template_bounds.py, written to build/run/rules/template_bounds/), read by the
# generators' reader (upduo-gen --template COPY --list) and the scripts' (tables.read_template):
# just past a bound both refuse with one message naming key, value, rule ids and bound; just
# inside both accept.  rules.template_reader_<case>; the last test holds this list to the script's.
set(UPDUO_TEMPLATE_BOUND_CASES
  accepts_committed_template
  refuses_height_4.085_not_tracks_x_pitch
  refuses_height_4.075_not_tracks_x_pitch
  accepts_height_written_4.080
  refuses_tracks_13_not_height_over_pitch
  refuses_tracks_11_not_height_over_pitch
  refuses_tracks_12.5_not_whole
  refuses_site_width_0.43_below_tap_site
  accepts_site_width_0.44_just_inside_tap_site
  refuses_track_pitch_y_0.33_below_li1_pitch
  refuses_track_offset_y_0.175_not_half_pitch
  refuses_track_offset_y_0.165_not_half_pitch
  refuses_track_pitch_x_0.465_not_site
  refuses_track_pitch_x_0.455_not_site
  refuses_track_offset_x_0.235_not_mid_site
  refuses_track_offset_x_0.225_not_mid_site
  refuses_rail_width_0.47_below_edge_track
  refuses_rail_width_0.61_past_next_track
  accepts_rail_width_0.60_just_inside_next_track
  refuses_rail_width_0.485_edges_off_grid
  refuses_li_rail_width_0.16_below_li1_width
  refuses_li_rail_width_0.52_past_first_row
  accepts_li_rail_width_0.51_just_inside_first_row
  refuses_li_rail_width_0.175_edges_off_grid
  refuses_rail_mcon_pitch_0.23_below_mcon_pitch
  refuses_rail_mcon_pitch_0.355_below_mcon_pitch_site_0.72
  accepts_rail_mcon_pitch_0.36_at_mcon_pitch_site_0.72
  refuses_rail_mcon_pitch_0.465_off_site_lattice
  accepts_rail_mcon_pitch_0.92_two_sites
  refuses_implant_y_1.82_below_n_diffusion_enclosure
  accepts_implant_y_1.825_just_inside
  refuses_implant_y_2.10_past_p_diffusion_enclosure
  accepts_implant_y_2.095_just_inside
  refuses_nwell_y_1.98_below_p_diffusion_enclosure
  accepts_nwell_y_1.985_just_inside
  refuses_nwell_y_2.26_past_n_diffusion_enclosure
  accepts_nwell_y_2.255_just_inside
  refuses_nwell_ext_x_0.185_below_lone_tap_well
  refuses_nwell_ext_x_0.04_below_row_end_ntap_site_0.84
  accepts_nwell_ext_x_0.045_at_row_end_ntap_site_0.84
  refuses_tap_implant_gap_0.375_below_implant_spacing
  refuses_tap_implant_gap_0.805_past_p_tap_room
  refuses_tap_implant_gap_0.805_past_n_tap_room
  accepts_tap_implant_gap_0.80_just_inside_tap_room
  refuses_rail_implant_band_0.575_below_implant_area
  refuses_rail_implant_band_0.375_below_implant_width_site_0.72
  accepts_rail_implant_band_0.38_at_implant_width_site_0.72
  refuses_rail_implant_band_1.005_past_p_tap_room
  refuses_rail_implant_band_1.005_past_n_tap_room
  accepts_rail_implant_band_1.00_just_inside_tap_room
  refuses_tap_distance_14.03_past_lu
  accepts_tap_distance_14.025_just_inside_lu
  refuses_tap_distance_16_past_lu
  refuses_tap_distance_14.03_past_lu.2_nwell_y_2.46
  accepts_tap_distance_14.025_just_inside_lu.2_nwell_y_2.46
  refuses_tap_distance_14.03_past_lu.3_nwell_y_1.64
  accepts_tap_distance_14.025_just_inside_lu.3_nwell_y_1.64
  refuses_tap_distance_0.225_below_one_tap
  accepts_tap_distance_0.23_one_tap
  refuses_template_without_tap_distance
  refuses_rule_table_without_lu.2
)
foreach(_case ${UPDUO_TEMPLATE_BOUND_CASES})
  add_test(NAME rules.template_reader_${_case}
           COMMAND ${UPDUO_PY} tests/rules/test_template_bounds.py $<TARGET_FILE:upduo-gen> ${_case}
           WORKING_DIRECTORY ${UPDUO_ROOT})
  set_tests_properties(rules.template_reader_${_case} PROPERTIES LABELS stage1)
endforeach()
add_test(NAME rules.template_reader_cases_all_registered
         COMMAND ${UPDUO_PY} tests/rules/test_template_bounds.py - registered
         WORKING_DIRECTORY ${UPDUO_ROOT})
set_tests_properties(rules.template_reader_cases_all_registered PROPERTIES LABELS stage1)
