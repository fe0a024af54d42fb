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
  *) fail "unknown case" ;;
esac
