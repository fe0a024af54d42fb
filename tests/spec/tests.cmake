# The library's promise and its list of what is not met: spec/scope.tsv (scripts/upduo/scope.py)
# against the tests ctest lists, the files, the views and spec/unmet.tsv (scripts/upduo/unmet.py);
# the readers on copies of the committed files with one edit each; `make release` with only a
# scope row; the report's list of the items not built.  The committed scope's check reads the
# cells' GDS and .mag under build/ (`make check` makes them first) and this build folder's test
# list.  Each test works in build/cmake/run/spec/<case>/ (emptied first).
set(SPEC_PY ${UPDUO_PY} ${CMAKE_CURRENT_LIST_DIR}/test_scope.py)
foreach(case committed_scope_passes_the_check unbuilt_prints_the_items_with_evidence_dash
        reader_reads_the_committed_file_with_its_comment_block
        reader_names_file_line_of_malformed_header reader_names_file_line_of_wrong_field_count
        reader_names_file_line_of_duplicate_item reader_names_file_line_of_unknown_kind
        reader_names_file_line_of_unknown_view reader_names_file_line_of_bad_evidence_token
        reader_names_file_line_of_empty_promised_by reader_names_file_line_of_promised_by_naming_a_file
        reader_names_file_line_of_dash_beside_evidence reader_names_file_line_of_absolute_file_path
        reader_names_file_line_of_item_words_not_single_spaced reader_names_file_line_of_item_of_too_many_words
        reader_names_file_line_of_comment_between_rows
        row_naming_test_ctest_does_not_list_fails_naming_it row_naming_missing_file_fails_naming_it
        built_cell_view_without_its_cell_fails cell_of_cells_tsv_without_its_view_rows_fails
        unbuilt_item_absent_from_unmet_fails built_item_still_in_unmet_fails
        malformed_scope_row_of_unmet_is_named release_refuses_with_only_a_scope_row report_prints_every_unbuilt_item
        check_fails_without_build_folder check_fails_without_ctest)
  add_test(NAME spec.${case}
    COMMAND ${SPEC_PY} ${case} ${PROJECT_BINARY_DIR}/run/spec/${case} ${PROJECT_BINARY_DIR}
    WORKING_DIRECTORY ${UPDUO_ROOT})
  set_tests_properties(spec.${case} PROPERTIES LABELS stage1)
endforeach()
