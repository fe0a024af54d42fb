# Liberty checks (flow/char): tolerance gates, command line, committed vs fresh
# characterization, an independent bench, damaged copies that must fail, OpenSTA reading,
# corner truth (the corner name is the spec: tests/char/corners.py, wrong_corner.py).
# Cells come from flow/char/cells.tsv and corners from flow/char/corners.tsv.  The tests read
# what `make` made: the R+C netlists (build/extract/<cell>.rc.spice), the fresh Liberty per corner
# (build/views/lib/), the FO4 and cycle tables (build/report/); they run only their own benches,
# damaged copies and cases.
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
# logic cells (kind column 'logic') and, among them, the dual-rail ones (an input named *_T)
file(STRINGS ${UPDUO_ROOT}/flow/char/cells.tsv _char_rows)
set(CHAR_LOGIC)
set(CHAR_DUAL)
foreach(line IN LISTS _char_rows)
  if(NOT line MATCHES "^[ \t]*#" AND line MATCHES "^[ \t]*([^ \t]+)[ \t]+logic[ \t]+([^ \t]+)")
    set(_cell ${CMAKE_MATCH_1})
    set(_inputs ${CMAKE_MATCH_2})
    list(APPEND CHAR_LOGIC ${_cell})
    if(_inputs MATCHES "_T(,|$)")       # (MATCHES resets CMAKE_MATCH_*: copies above)
      list(APPEND CHAR_DUAL ${_cell})
    endif()
  endif()
endforeach()
char_first_words(${UPDUO_ROOT}/flow/char/corners.tsv CHAR_CORNERS)
# the independent bench takes each cell's area from the LEF (another source than the GDS
# the characterizer reads)
set(CHAR_NETDIR ${UPDUO_ROOT}/build/extract)
set(CHAR_NETS)
foreach(c IN LISTS CHAR_CELLS)
  list(APPEND CHAR_NETS ${c}=${CHAR_NETDIR}/${c}.rc.spice --area ${c}=${UPDUO_ROOT}/views/lef/upduo.lef)
endforeach()

set(FO4_FIGS ${CHAR_RUN}/fo4_independent.json)   # the independent FO4 figures (fixture below)
set(CHAR_ALL)
macro(char_test name)
  add_test(NAME ${name} ${ARGN} WORKING_DIRECTORY ${CHAR_TESTS})
  list(APPEND CHAR_ALL ${name})
endmacro()

# gates: just past each limit fails, just inside passes (both gates, every unit, both kinds)
char_test(char.gates.just_past_fails_just_inside_passes
  COMMAND ${UPDUO_PY} test_gates.py ${CHAR_RUN}/gates)

# `make bench`'s report (scripts/upduo/bench.py): a stage that wrote no line, an empty or missing
# log, an unreadable line fail; a whole log passes, printed sorted
char_test(char.bench_report_fails_on_a_stage_without_line
  COMMAND ${UPDUO_PY} test_bench.py ${CHAR_RUN}/bench_report)

# command line: bad input stops with one line naming it and touches nothing
foreach(case nokit nokit_fo4 nokit_independent unknown_corner unknown_cell missing_netlist
             malformed_sense malformed_columns missing_body_ports fo4_negative_cap
             independent_malformed_corner independent_no_corner corner_truth_malformed_corner
             dual_rail_pin_without_partner nokit_cycle nokit_cycle_independent cycle_cell_without_rows
             cycle_no_reference_netlist cycle_pairs_two_outputs cycle_missing_netlist
             cycle_negative_cap)
  char_test(char.cli.${case}
    COMMAND bash ${CHAR_TESTS}/cli.sh ${case} ${UPDUO_ROOT} ${CHAR_RUN}/cli_${case})
endforeach()

foreach(corner IN LISTS CHAR_CORNERS)
  set(lib ${UPDUO_ROOT}/views/lib/upduo__${corner}.lib)
  set(fresh ${UPDUO_ROOT}/build/views/lib/upduo__${corner}.lib)   # make's characterization
  set(figs ${CHAR_RUN}/indep_${corner}.json)

  char_test(char.committed_matches_fresh.${corner}
    COMMAND ${UPDUO_PY} compare_libs.py ${lib} ${fresh})

  char_test(char.independent_bench_agrees.${corner}
    COMMAND ${UPDUO_PY} independent.py both ${lib} ${figs} --corner ${corner} ${CHAR_NETS}
            --run ${CHAR_RUN}/indep_${corner})
  set_tests_properties(char.independent_bench_agrees.${corner} PROPERTIES
    FIXTURES_SETUP char_indep_${corner})

  # the 14 kinds of damaged copies, on every logic cell; a dual-rail cell also with a leakage
  # state no bench may apply (a pair at 1/1)
  foreach(cell IN LISTS CHAR_LOGIC)
    set(kinds halve_delay swap_rise_fall swap_sense leak_min swap_transitions swap_power
              halve_power swap_pin_caps cap_min double_cap swap_leak_states double_area
              max_cap_min max_tran_min)
    if(cell IN_LIST CHAR_DUAL)
      list(APPEND kinds illegal_leak_state)
    endif()
    foreach(kind IN LISTS kinds)
      char_test(char.damaged_${kind}_fails.${cell}.${corner}
        COMMAND ${UPDUO_PY} test_damaged.py ${kind} ${lib} ${fresh} ${figs}
                ${CHAR_RUN}/damaged_${corner} ${cell})
      set_tests_properties(char.damaged_${kind}_fails.${cell}.${corner} PROPERTIES
        FIXTURES_REQUIRED char_indep_${corner})
    endforeach()
  endforeach()

  # corner truth: the name is the spec (scripts/upduo/corner.py); the committed library's
  # labels agree with it, each label changed alone fails naming it (corner truth and the
  # independent bench), the same numbers written otherwise pass
  char_test(char.corner_truth.committed_lib_agrees_with_name.${corner}
    COMMAND ${UPDUO_PY} corners.py lib ${corner} ${lib})
  set(truth_run ${CHAR_RUN}/corner_truth_${corner})
  foreach(kind library_name default_operating_conditions operating_conditions_name
               operating_conditions_temperature operating_conditions_voltage
               operating_conditions_process nom_process nom_temperature nom_voltage
               voltage_map_VPWR nom_temperature_just_past nom_voltage_just_past)
    char_test(char.corner_truth.right_temperature_wrong_label_${kind}_fails.${corner}
      COMMAND ${UPDUO_PY} corners.py damaged label_${kind} ${corner} ${lib} ${truth_run} ${figs})
    set_tests_properties(char.corner_truth.right_temperature_wrong_label_${kind}_fails.${corner}
      PROPERTIES FIXTURES_REQUIRED char_indep_${corner})
  endforeach()
  char_test(char.corner_truth.right_contents_wrong_file_name_fails.${corner}
    COMMAND ${UPDUO_PY} corners.py damaged lib_file_name ${corner} ${lib} ${truth_run})
  char_test(char.corner_truth.same_numbers_written_otherwise_pass.${corner}
    COMMAND ${UPDUO_PY} corners.py damaged inside_numbers_written_otherwise ${corner} ${lib}
            ${truth_run} ${figs})
  set_tests_properties(char.corner_truth.same_numbers_written_otherwise_pass.${corner}
    PROPERTIES FIXTURES_REQUIRED char_indep_${corner})
  foreach(kind temp_C vdd_V section process name_malformed)
    char_test(char.corner_truth.corners_row_${kind}_disagrees_with_name_fails.${corner}
      COMMAND ${UPDUO_PY} corners.py damaged row_${kind} ${corner} ${lib} ${truth_run})
  endforeach()
  char_test(char.corner_truth.corners_row_numbers_written_otherwise_pass.${corner}
    COMMAND ${UPDUO_PY} corners.py damaged inside_row_numbers_written_otherwise ${corner} ${lib}
            ${truth_run})

  # a library really characterized at the other end of the temperature range (25 <-> 100 C),
  # labelled with this corner's name: the independent bench (conditions from the name) must
  # reject it on the figures; the FO4 report likewise
  char_test(char.fixture.wrong_temperature_${corner}
    COMMAND ${UPDUO_PY} wrong_corner.py make ${corner} ${CHAR_NETDIR} ${CHAR_RUN}/wrongtemp_${corner})
  set_tests_properties(char.fixture.wrong_temperature_${corner} PROPERTIES
    FIXTURES_SETUP char_wrongtemp_${corner})
  char_test(char.corner_truth.wrong_temperature_right_name_fails.${corner}
    COMMAND ${UPDUO_PY} wrong_corner.py check ${corner}
            ${CHAR_RUN}/wrongtemp_${corner}/upduo__${corner}.lib ${figs})
  set_tests_properties(char.corner_truth.wrong_temperature_right_name_fails.${corner} PROPERTIES
    FIXTURES_REQUIRED "char_wrongtemp_${corner};char_indep_${corner}")
  char_test(char.corner_truth.wrong_temperature_labelled_so_fails_on_name.${corner}
    COMMAND ${UPDUO_PY} wrong_corner.py honest ${corner} ${CHAR_NETDIR}
            ${UPDUO_ROOT}/views/lef/upduo.lef ${CHAR_RUN}/wrongtemp_${corner})
  set_tests_properties(char.corner_truth.wrong_temperature_labelled_so_fails_on_name.${corner}
    PROPERTIES FIXTURES_REQUIRED char_wrongtemp_${corner})
  char_test(char.corner_truth.fo4_wrong_temperature_right_name_fails.${corner}
    COMMAND ${UPDUO_PY} fo4_independent.py wrong_temperature ${corner} ${FO4_FIGS}
            --run ${CHAR_RUN}/fo4_wrongtemp_${corner})
  set_tests_properties(char.corner_truth.fo4_wrong_temperature_right_name_fails.${corner}
    PROPERTIES FIXTURES_REQUIRED char_fo4_indep)

  char_test(char.sta_reads_and_times_chain.${corner}
    COMMAND ${UPDUO_PY} sta_check.py ${lib} ${UPDUO_ROOT}/tests/cases/char/chain.v chain
            ${CHAR_RUN}/sta_${corner})
endforeach()

# Every output pin's max_capacitance against its own tables (tests/char/maxcap.py): where the
# pin's slowest output transition at max_transition input transition reaches max_transition
# (within 0.5 ps, never past it), or the largest index_2 when the tables never reach it; the
# committed and the fresh Liberty of every corner.  Damaged copies of the committed files (one
# pin edited, the rest correct) must fail on that pin alone; the issue's case: the ss library
# with max_capacitance put back to 0.14 pF on one pin.
set(_maxcap_libs)
foreach(corner IN LISTS CHAR_CORNERS)
  list(APPEND _maxcap_libs ${UPDUO_ROOT}/views/lib/upduo__${corner}.lib
                           ${UPDUO_ROOT}/build/views/lib/upduo__${corner}.lib)
endforeach()
char_test(char.max_capacitance_reaches_max_transition_every_pin_corner
  COMMAND ${UPDUO_PY} maxcap.py check ${_maxcap_libs})
char_test(char.damaged_liberty_max_capacitance_contradicts_max_transition_ss_fails
  COMMAND ${UPDUO_PY} maxcap.py damaged contradicts_max_transition
          ${UPDUO_ROOT}/views/lib/upduo__ss_100C_1v60.lib ${CHAR_RUN}/maxcap_contradicts_ss)
foreach(corner IN LISTS CHAR_CORNERS)
  foreach(kind half_the_limit missing past_table_range garbled)
    char_test(char.max_capacitance_damaged_${kind}_fails.${corner}
      COMMAND ${UPDUO_PY} maxcap.py damaged ${kind} ${UPDUO_ROOT}/views/lib/upduo__${corner}.lib
              ${CHAR_RUN}/maxcap_${kind}_${corner})
  endforeach()
  char_test(char.max_capacitance_gate_just_past_fails_just_inside_passes.${corner}
    COMMAND ${UPDUO_PY} maxcap.py gate ${UPDUO_ROOT}/views/lib/upduo__${corner}.lib
            ${CHAR_RUN}/maxcap_gate_${corner})
endforeach()

# corner truth without a library: the parser's unit cases, the parser and the label checks on
# the kit's own Liberty files (nom_process 1.0 at every corner), the committed corners table,
# and one committed library per corners.tsv row
char_test(char.corner_truth.parser_cases COMMAND ${UPDUO_PY} corners.py parser)
char_test(char.corner_truth.kit_liberty_names_agree_with_headers COMMAND ${UPDUO_PY} corners.py kit)
char_test(char.corner_truth.corners_rows_agree_with_names COMMAND ${UPDUO_PY} corners.py table)
char_test(char.corner_truth.one_lib_per_corner COMMAND ${UPDUO_PY} corners.py views)

# The FO4 report (`make` writes build/report/fo4.tsv: our cells beside the kit's inv_1, same
# bench): every figure against an independent bench written from the bench's definition; damaged
# copies must fail.
# The independent bench simulates the report's figures once (a fixture); the check, the damaged
# copies and the wrong-temperature cases compare with those figures.
char_test(char.fo4.fixture.independent_figures
  COMMAND ${UPDUO_PY} fo4_independent.py measure ${FO4_FIGS} --run ${CHAR_RUN}/fo4_independent)
set_tests_properties(char.fo4.fixture.independent_figures PROPERTIES FIXTURES_SETUP char_fo4_indep)
char_test(char.fo4_report_agrees_with_independent_bench
  COMMAND ${UPDUO_PY} fo4_independent.py check ${FO4_FIGS})
char_test(char.fo4_report_damaged_copies_fail
  COMMAND ${UPDUO_PY} fo4_independent.py damaged ${FO4_FIGS})
set_tests_properties(char.fo4_report_agrees_with_independent_bench char.fo4_report_damaged_copies_fail
  PROPERTIES FIXTURES_REQUIRED char_fo4_indep)
char_test(char.fo4_gate_just_past_fails_just_inside_passes COMMAND ${UPDUO_PY} fo4_independent.py gate)
# the independent benches write n identical load copies as one instance of the cell's .subckt
# with every element card multiplied (tests/char/parallel_copies.py): its own cases
char_test(char.parallel_copies.every_card_multiplied_nested_or_multiplied_netlist_refused
  COMMAND ${UPDUO_PY} parallel_copies.py ${CHAR_RUN}/parallel_copies)
# issue 6: upd_inv_1's FO4 no worse than before the layout engine redrew it (spec/fo4_baseline.spec)
char_test(char.fo4_upd_inv_1_not_worse_than_before_the_redraw COMMAND ${UPDUO_PY} fo4_baseline.py check)
char_test(char.fo4_baseline_gate_just_past_fails_just_inside_passes COMMAND ${UPDUO_PY} fo4_baseline.py gate)

# The cycle report (`make` writes build/report/cycle.tsv: each dual-rail cell beside the kit
# cells computing its rails, same bench): every figure against an independent bench written from
# the bench's definition (own deck, own crossings and integration); damaged copies must fail on
# the figure damaged; the kit pair's area is the issue's 12.51 um2.
set(CYCLE_FIGS ${CHAR_RUN}/cycle_independent.json)
char_test(char.cycle.fixture.independent_figures
  COMMAND ${UPDUO_PY} cycle_independent.py measure ${CYCLE_FIGS} --run ${CHAR_RUN}/cycle_independent)
set_tests_properties(char.cycle.fixture.independent_figures PROPERTIES
  FIXTURES_SETUP char_cycle_indep)
char_test(char.cycle.report_agrees_with_independent_bench
  COMMAND ${UPDUO_PY} cycle_independent.py check ${CYCLE_FIGS})
foreach(kind halved_delay rise_fall_swapped energy_doubled best_for_worst)
  char_test(char.cycle.damaged_${kind}_fails
    COMMAND ${UPDUO_PY} cycle_independent.py damaged ${kind} ${CYCLE_FIGS})
  set_tests_properties(char.cycle.damaged_${kind}_fails PROPERTIES FIXTURES_REQUIRED char_cycle_indep)
endforeach()
set_tests_properties(char.cycle.report_agrees_with_independent_bench PROPERTIES
  FIXTURES_REQUIRED char_cycle_indep)
char_test(char.cycle.gate_just_past_fails_just_inside_passes
  COMMAND ${UPDUO_PY} cycle_independent.py gate)
# a cycle table whose kit cells compute the rails swapped (or2_1 on X_T): the bench's function
# check must stop it (one corner)
char_test(char.cycle.swapped_reference_rails_fail_the_function_check
  COMMAND bash ${CHAR_TESTS}/cli.sh cycle_swapped_rails ${UPDUO_ROOT} ${CHAR_RUN}/cli_cycle_swapped_rails)

# Floors below figures (tests/floors.py): each comparison's absolute floor lies below the smallest
# figure it is applied to, in every unit; that figure at twice and at half its value fails, as it
# is passes; a zero figure fails at the smallest non-zero one.  The figures are the ones each check
# compares: make's Liberty, FO4 and cycle tables, the benches' figures of the fixtures above.
set(FLOORS ${UPDUO_PY} ${UPDUO_ROOT}/tests/floors.py)
foreach(corner IN LISTS CHAR_CORNERS)
  set(lib ${UPDUO_ROOT}/views/lib/upduo__${corner}.lib)
  char_test(char.floors.fresh_below_smallest_figure_twice_and_half_fail.${corner}
    COMMAND ${FLOORS} fresh ${lib} ${UPDUO_ROOT}/build/views/lib/upduo__${corner}.lib)
  char_test(char.floors.indep_below_smallest_figure_twice_and_half_fail.${corner}
    COMMAND ${FLOORS} indep ${lib} ${CHAR_RUN}/indep_${corner}.json)
  set_tests_properties(char.floors.indep_below_smallest_figure_twice_and_half_fail.${corner}
    PROPERTIES FIXTURES_REQUIRED char_indep_${corner})
  char_test(char.floors.sta_below_smallest_figure_twice_and_half_fail.${corner}
    COMMAND ${FLOORS} sta ${lib} ${UPDUO_ROOT}/tests/cases/char/chain.v chain
            ${CHAR_RUN}/floors_sta_${corner})
endforeach()
char_test(char.floors.fo4_below_smallest_figure_twice_and_half_fail COMMAND ${FLOORS} fo4 ${FO4_FIGS})
set_tests_properties(char.floors.fo4_below_smallest_figure_twice_and_half_fail PROPERTIES
  FIXTURES_REQUIRED char_fo4_indep)
char_test(char.floors.cycle_below_smallest_figure_twice_and_half_fail COMMAND ${FLOORS} cycle ${CYCLE_FIGS})
set_tests_properties(char.floors.cycle_below_smallest_figure_twice_and_half_fail PROPERTIES
  FIXTURES_REQUIRED char_cycle_indep)
# maxcap.py's window (limits.MAXCAP_TIME below max_transition) on the libraries it checks
char_test(char.floors.maxcap_below_smallest_figure_twice_and_half_fail
  COMMAND ${FLOORS} maxcap ${_maxcap_libs})
# characterize.py's boundary height check (its main(), stopped before simulating) on every cell
char_test(char.floors.heights_below_smallest_figure_twice_and_half_fail
  COMMAND ${FLOORS} heights ${CHAR_RUN}/floors_heights)

# An R+C netlist that lost a whole class of elements (tests/rc_damage.py): every bench that reads
# one (characterize.py at each corner, fo4.py, cycle.py and the independent benches) stops before
# simulating, with the class lost named in its first line; one cell's netlist damaged among whole
# ones names that cell alone
set(LOST_PY ${UPDUO_PY} test_lost_elements.py)
foreach(corner IN LISTS CHAR_CORNERS)
  foreach(case characterize_names_rc_netlist_without_capacitors_first
               characterize_names_rc_netlist_without_resistors_first
               characterize_fails_only_the_cell_whose_rc_netlist_lost_its_capacitors
               independent_bench_names_rc_netlist_without_capacitors_first)
    char_test(char.lost_elements.${case}.${corner}
      COMMAND ${LOST_PY} ${case} ${CHAR_RUN}/lost_${case}_${corner} ${corner})
  endforeach()
endforeach()
foreach(case fo4_names_rc_netlist_without_capacitors_first cycle_names_rc_netlist_without_capacitors_first
             cycle_names_kit_rc_netlist_without_capacitors_first
             fo4_independent_names_rc_netlist_without_capacitors_first
             cycle_independent_names_rc_netlist_without_capacitors_first)
  char_test(char.lost_elements.${case} COMMAND ${LOST_PY} ${case} ${CHAR_RUN}/lost_${case})
endforeach()

set_tests_properties(${CHAR_ALL} PROPERTIES LABELS stage1)
# ctest starts the costliest tests first (a fresh clone has no timing record): the benches that
# the most tests wait on, then the long ones (the order only, never a limit)
set_tests_properties(char.fo4.fixture.independent_figures char.cycle.fixture.independent_figures
  PROPERTIES COST 300)
set(_long char.cycle.swapped_reference_rails_fail_the_function_check)
foreach(corner IN LISTS CHAR_CORNERS)
  list(APPEND _long char.independent_bench_agrees.${corner} char.fixture.wrong_temperature_${corner})
endforeach()
set_tests_properties(${_long} PROPERTIES COST 200)
