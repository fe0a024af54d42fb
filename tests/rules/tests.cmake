# Rule table (tech/<kit>.rules): every entry against the kit's own tech files, and bad input.
# Damaged copies of the table are written to build/run/rules/damaged/.

add_test(NAME rules.table_matches_kit_tech_files
         COMMAND ${UPDUO_PY} tests/rules/check_rules.py
         WORKING_DIRECTORY ${UPDUO_ROOT})
set_tests_properties(rules.table_matches_kit_tech_files PROPERTIES LABELS stage1)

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
list(LENGTH UPDUO_RULES_CASES _n)
math(EXPR _last "${_n} - 1")
foreach(_i RANGE 0 ${_last} 2)
  math(EXPR _j "${_i} + 1")
  list(GET UPDUO_RULES_CASES ${_i} _name)
  list(GET UPDUO_RULES_CASES ${_j} _id)
  add_test(NAME rules.${_name}
           COMMAND ${UPDUO_PY} tests/rules/test_tables.py ${_id}
           WORKING_DIRECTORY ${UPDUO_ROOT})
  set_tests_properties(rules.${_name} PROPERTIES LABELS stage1)
endforeach()
