# Liberty checks (flow/char): tolerance gates, command line, committed vs fresh
# characterization, an independent bench, damaged copies that must fail, OpenSTA reading.
# Cells come from flow/char/cells.tsv and corners from flow/char/corners.tsv; the extracted
# netlists come from build/gds/<cell>.gds (make cells).
set(CHAR_TESTS ${CMAKE_CURRENT_LIST_DIR})
set(CHAR_RUN ${PROJECT_BINARY_DIR}/run/char/tests)
file(MAKE_DIRECTORY ${CHAR_RUN})

function(char_first_words file out)
  file(STRINGS ${file} lines)
  set(words)
  foreach(line IN LISTS lines)
    if(NOT line MATCHES "^[ \t]*#" AND line MATCHES "^[ \t]*([^ \t]+)")
      list(APPEND words ${CMAKE_MATCH_1})
    endif()
  endforeach()
  set(${out} ${words} PARENT_SCOPE)
endfunction()
char_first_words(${UPDUO_ROOT}/flow/char/cells.tsv CHAR_CELLS)
char_first_words(${UPDUO_ROOT}/flow/char/corners.tsv CHAR_CORNERS)
# the independent bench takes each cell's area from the LEF (another source than the GDS
# the characterizer reads)
set(CHAR_NETS)
foreach(c IN LISTS CHAR_CELLS)
  list(APPEND CHAR_NETS ${c}=${CHAR_RUN}/net/${c}.rc.spice --area ${c}=${UPDUO_ROOT}/views/lef/upduo.lef)
endforeach()

set(CHAR_ALL)
macro(char_test name)
  add_test(NAME ${name} ${ARGN} WORKING_DIRECTORY ${CHAR_TESTS})
  list(APPEND CHAR_ALL ${name})
endmacro()

# gates: just past each limit fails, just inside passes (both gates, every unit, both kinds)
char_test(char.gates.just_past_fails_just_inside_passes
  COMMAND ${UPDUO_PY} test_gates.py ${CHAR_RUN}/gates)

# command line: bad input stops with one line naming it and touches nothing
foreach(case nokit nokit_fo4 nokit_independent unknown_corner unknown_cell missing_netlist
             malformed_sense malformed_columns missing_body_ports fo4_negative_cap)
  char_test(char.cli.${case}
    COMMAND bash ${CHAR_TESTS}/cli.sh ${case} ${UPDUO_ROOT} ${CHAR_RUN}/cli_${case})
endforeach()

# fixtures: extracted netlists, then a fresh characterization per corner
char_test(char.fixture.extract_netlists
  COMMAND bash ${CHAR_TESTS}/fresh.sh nets ${UPDUO_ROOT} ${CHAR_RUN})
set_tests_properties(char.fixture.extract_netlists PROPERTIES FIXTURES_SETUP char_nets)

foreach(corner IN LISTS CHAR_CORNERS)
  set(lib ${UPDUO_ROOT}/views/lib/upduo__${corner}.lib)
  set(fresh ${CHAR_RUN}/upduo__${corner}.lib)
  set(figs ${CHAR_RUN}/indep_${corner}.json)

  char_test(char.fixture.fresh_${corner}
    COMMAND bash ${CHAR_TESTS}/fresh.sh lib ${corner} ${UPDUO_ROOT} ${CHAR_RUN})
  set_tests_properties(char.fixture.fresh_${corner} PROPERTIES
    FIXTURES_SETUP char_fresh_${corner} FIXTURES_REQUIRED char_nets)

  char_test(char.committed_matches_fresh.${corner}
    COMMAND ${UPDUO_PY} compare_libs.py ${lib} ${fresh})
  set_tests_properties(char.committed_matches_fresh.${corner} PROPERTIES
    FIXTURES_REQUIRED char_fresh_${corner})

  char_test(char.independent_bench_agrees.${corner}
    COMMAND ${UPDUO_PY} independent.py both ${lib} ${figs} ${CHAR_NETS}
            --run ${CHAR_RUN}/indep_${corner})
  set_tests_properties(char.independent_bench_agrees.${corner} PROPERTIES
    FIXTURES_SETUP char_indep_${corner} FIXTURES_REQUIRED char_nets)

  foreach(kind halve_delay swap_rise_fall swap_sense leak_min swap_transitions swap_power
               halve_power swap_pin_caps cap_min double_cap swap_leak_states double_area
               max_cap_min max_tran_min)
    char_test(char.damaged_${kind}_fails.${corner}
      COMMAND ${UPDUO_PY} test_damaged.py ${kind} ${lib} ${fresh} ${figs}
              ${CHAR_RUN}/damaged_${corner})
    set_tests_properties(char.damaged_${kind}_fails.${corner} PROPERTIES
      FIXTURES_REQUIRED "char_fresh_${corner};char_indep_${corner}")
  endforeach()

  char_test(char.sta_reads_and_times_chain.${corner}
    COMMAND ${UPDUO_PY} sta_check.py ${lib} ${UPDUO_ROOT}/tests/cases/char/chain.v chain
            ${CHAR_RUN}/sta_${corner})
endforeach()

# The FO4 report (make char-report: our cells beside the kit's inv_1, same bench): every figure
# against an independent bench written from the bench's definition; damaged copies must fail.
char_test(char.fixture.fo4_report COMMAND make -C ${UPDUO_ROOT} --no-print-directory char-report)
set_tests_properties(char.fixture.fo4_report PROPERTIES FIXTURES_SETUP char_fo4_report)
char_test(char.fo4_report_agrees_with_independent_bench
  COMMAND ${UPDUO_PY} fo4_independent.py check --run ${CHAR_RUN}/fo4_independent)
char_test(char.fo4_report_damaged_copies_fail
  COMMAND ${UPDUO_PY} fo4_independent.py damaged --run ${CHAR_RUN}/fo4_damaged)
set_tests_properties(char.fo4_report_agrees_with_independent_bench char.fo4_report_damaged_copies_fail
  PROPERTIES FIXTURES_REQUIRED char_fo4_report)
char_test(char.fo4_gate_just_past_fails_just_inside_passes COMMAND ${UPDUO_PY} fo4_independent.py gate)

set_tests_properties(${CHAR_ALL} PROPERTIES LABELS stage1)
