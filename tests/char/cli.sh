#!/usr/bin/env bash
# Command-line contract of the characterization scripts, one case per call:
#   cli.sh CASE ROOT RUN_DIR
# Each bad input must stop with exit 2 (or 1 for the independent bench), one line on stderr
# naming the bad item, and leave an existing output file untouched.
set -u
case_=$1 root=$2 run=$3
rm -rf "$run"; mkdir -p "$run"; cd "$root"
py=${PYTHON_EXE:-python3}
char=flow/char/characterize.py
cyc=flow/char/cycle.py
out="$run/out.lib"
echo "sentinel" > "$out"
fail() { echo "FAIL $case_: $*"; exit 1; }

# expect_error RC NEEDLE CMD...: exit code RC, a single stderr line containing NEEDLE,
# the sentinel output file unchanged
expect_error() {
  local want=$1 needle=$2; shift 2
  "$@" >"$run/stdout" 2>"$run/stderr"; local rc=$?
  [ "$rc" -eq "$want" ] || fail "exit $rc, want $want ($(head -c 300 "$run/stderr"))"
  [ "$(wc -l <"$run/stderr")" -eq 1 ] || fail "want one stderr line, got: $(cat "$run/stderr")"
  grep -q -- "$needle" "$run/stderr" || fail "stderr does not name '$needle': $(cat "$run/stderr")"
  [ "$(cat "$out")" = sentinel ] || fail "output file was touched"
  echo "ok $case_: $(cat "$run/stderr")"
}

case "$case_" in
  nokit)            expect_error 2 nokit env PDK=nokit "$py" $char tt_025C_1v80 "$out" upd_inv_1=x.spice ;;
  nokit_fo4)        expect_error 2 nokit env PDK=nokit "$py" flow/char/fo4.py "$out" upd_inv_1=x.spice ;;
  unknown_corner)   expect_error 2 ff_bogus "$py" $char ff_bogus "$out" upd_inv_1=x.spice ;;
  unknown_cell)     expect_error 2 bogus_cell "$py" $char tt_025C_1v80 "$out" bogus_cell=x.spice ;;
  missing_netlist)  expect_error 2 no_such.spice "$py" $char tt_025C_1v80 "$out" upd_inv_1="$run/no_such.spice" ;;
  malformed_sense)  expect_error 2 positive_unate "$py" $char tt_025C_1v80 "$out" upd_inv_1=x.spice \
                      --table tests/cases/char/bad_sense.tsv ;;
  malformed_columns) expect_error 2 bad_columns.tsv "$py" $char tt_025C_1v80 "$out" upd_inv_1=x.spice \
                      --table tests/cases/char/bad_columns.tsv ;;
  missing_body_ports) expect_error 2 VPB "$py" $char tt_025C_1v80 "$out" \
                      upd_inv_1=tests/cases/char/nobody_inv.spice ;;
  fo4_negative_cap) expect_error 2 negative "$py" flow/char/fo4.py "$out" \
                      upd_inv_1=tests/cases/char/negcap_inv.spice ;;
  nokit_independent)
    PDK=nokit "$py" tests/char/independent.py measure tests/cases/char/mini.lib "$out" \
      --corner tt_025C_1v80 mini_inv=x.spice >"$run/stdout" 2>&1; rc=$?
    [ $rc -eq 2 ] || fail "exit $rc, want 2"
    grep -q nokit "$run/stdout" || fail "no 'nokit' in: $(cat "$run/stdout")"
    [ "$(cat "$out")" = sentinel ] || fail "output file was touched"
    echo "ok $case_: $(cat "$run/stdout")" ;;
  independent_malformed_corner)
    "$py" tests/char/independent.py measure tests/cases/char/mini.lib "$out" \
      --corner tt_25C_1v80 mini_inv=x.spice >"$run/stdout" 2>&1; rc=$?
    [ $rc -eq 1 ] || fail "exit $rc, want 1"
    grep -q "malformed corner name 'tt_25C_1v80'" "$run/stdout" || fail "name not named in: $(cat "$run/stdout")"
    [ "$(cat "$out")" = sentinel ] || fail "output file was touched"
    echo "ok $case_: $(cat "$run/stdout")" ;;
  independent_no_corner)
    "$py" tests/char/independent.py measure tests/cases/char/mini.lib "$out" \
      mini_inv=x.spice >"$run/stdout" 2>&1; rc=$?
    [ $rc -eq 1 ] || fail "exit $rc, want 1"
    grep -q -- "--corner" "$run/stdout" || fail "no '--corner' in: $(cat "$run/stdout")"
    [ "$(cat "$out")" = sentinel ] || fail "output file was touched"
    echo "ok $case_: $(cat "$run/stdout")" ;;
  corner_truth_malformed_corner)
    expect_error 2 "ss_-40C_1v60" "$py" tests/char/corners.py lib ss_-40C_1v60 "$out" ;;
  dual_rail_pin_without_partner)
                    expect_error 2 "A_F" "$py" $char tt_025C_1v80 "$out" upd_wddl_and2_1=x.spice \
                      --table tests/cases/char/no_partner.tsv ;;
  nokit_cycle)      expect_error 2 nokit env PDK=nokit "$py" $cyc "$out" upd_wddl_and2_1=x.spice ;;
  nokit_cycle_independent)
                    expect_error 2 nokit env PDK=nokit "$py" tests/char/cycle_independent.py check "$out" ;;
  cycle_cell_without_rows)
                    expect_error 2 "upd_inv_1" "$py" $cyc "$out" upd_inv_1=tests/cases/char/nobody_inv.spice ;;
  cycle_no_reference_netlist)
                    expect_error 2 "sky130_fd_sc_hd__and2_1" "$py" $cyc "$out" \
                      upd_wddl_and2_1=tests/cases/char/wddl_schematic.spice --area upd_wddl_and2_1=views/lef/upduo.lef ;;
  cycle_pairs_two_outputs)
                    expect_error 2 "exactly one output" "$py" $cyc "$out" \
                      upd_wddl_and2_1=tests/cases/char/wddl_schematic.spice \
                      sky130_fd_sc_hd__and2_1=tests/cases/char/wddl_schematic.spice \
                      sky130_fd_sc_hd__or2_1=tests/cases/char/wddl_schematic.spice \
                      --area sky130_fd_sc_hd__and2_1=views/lef/upduo.lef --area sky130_fd_sc_hd__or2_1=views/lef/upduo.lef \
                      --pairs tests/cases/char/cycle_two_outputs.tsv ;;
  cycle_missing_netlist)
                    expect_error 2 "no_such.spice" "$py" $cyc "$out" upd_wddl_and2_1="$run/no_such.spice" ;;
  cycle_negative_cap)
                    expect_error 2 "negative" "$py" $cyc "$out" upd_wddl_and2_1=tests/cases/char/negcap_wddl.spice ;;
  cycle_swapped_rails)
    # real netlists (`make` extracted them); one corner; exit 1 naming the
    # output that does not follow the function, the output untouched
    kit_lef=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
    "$py" $cyc "$out" upd_wddl_and2_1=build/extract/upd_wddl_and2_1.rc.spice \
      sky130_fd_sc_hd__and2_1=build/extract/kit/sky130_fd_sc_hd__and2_1.rc.spice \
      sky130_fd_sc_hd__or2_1=build/extract/kit/sky130_fd_sc_hd__or2_1.rc.spice \
      --area sky130_fd_sc_hd__and2_1="$kit_lef" --area sky130_fd_sc_hd__or2_1="$kit_lef" \
      --pairs tests/cases/char/cycle_swapped.tsv --corner tt_025C_1v80 --run "$run/cycle" \
      >"$run/stdout" 2>"$run/stderr"; rc=$?
    [ $rc -eq 1 ] || fail "exit $rc, want 1 ($(tail -c 300 "$run/stderr"))"
    grep -q "does not compute upd_wddl_and2_1's function" "$run/stderr" || fail "no function error in: $(cat "$run/stderr")"
    [ "$(cat "$out")" = sentinel ] || fail "output file was touched"
    echo "ok $case_: $(cat "$run/stderr")" ;;
  *) fail "unknown case" ;;
esac
