#!/usr/bin/env bash
# upduo-gen's command-line contract, one case per call: cli.sh CASE GEN ROOT RUN_DIR
set -u
case_=$1 gen=$2 root=$3 run=$4
rm -rf "$run"; mkdir -p "$run"; cd "$root"
out="$run/out.gds"
fail() { echo "FAIL $case_: $*"; echo "0 passed, 1 failed"; exit 1; }
# expect_error NEEDLE CMD...: exit 2, one-line message containing NEEDLE, no output file left
expect_error() {
  local needle=$1; shift
  "$@" 2>"$run/err" >/dev/null; local rc=$?
  [ $rc -eq 2 ] || fail "exit $rc, want 2"
  grep -q -- "$needle" "$run/err" || fail "message '$(cat "$run/err")' lacks '$needle'"
  [ ! -e "$out" ] && [ ! -e "$out.tmp" ] || fail "an output file was left behind"
}
case $case_ in
  two_runs_identical_gds)
    "$gen" --cell upd_inv_1 --gds "$run/a.gds" --mag "$run/a.mag" || fail "first run"
    "$gen" --cell upd_inv_1 --gds "$run/b.gds" --mag "$run/b.mag" || fail "second run"
    cmp -s "$run/a.gds" "$run/b.gds" || fail "GDS differs between runs"
    cmp -s "$run/a.mag" "$run/b.mag" || fail ".mag differs between runs"
    "$gen" --array upd_inv_1 --gds "$run/c.gds" --place "$run/c.place" || fail "array run 1"
    "$gen" --array upd_inv_1 --gds "$run/d.gds" --place "$run/d.place" || fail "array run 2"
    cmp -s "$run/c.gds" "$run/d.gds" || fail "array GDS differs between runs";;
  unknown_cell)   expect_error "unknown cell 'upd_nand9'" "$gen" --cell upd_nand9 --gds "$out";;
  nokit)          expect_error "unknown kit 'nokit'" env PDK=nokit "$gen" --cell upd_inv_1 --gds "$out";;
  nokit_under_pdk_root)
    # a PDK_ROOT without the kit: every mode stops naming the kit and PDK_ROOT, writes nothing
    mkdir -p "$run/emptyroot"
    for mode in "--cell upd_inv_1" "--row upd_inv_1" "--array upd_inv_1" "--list"; do
      expect_error "kit 'sky130A' not found under PDK_ROOT=$run/emptyroot" env PDK_ROOT="$run/emptyroot" \
        "$gen" $mode --gds "$out" --mag "$run/out.mag"
      [ ! -e "$run/out.mag" ] || fail "$mode left a .mag behind"
    done;;
  malformed_rules)
    sed 's/^rule li.3 .*/rule li.3 0,17 li1 spacing/' tech/sky130A.rules > "$run/bad.rules"
    expect_error "bad.rules:" "$gen" --tech "$run/bad.rules" --cell upd_inv_1 --gds "$out";;
  unknown_model_in_schematic_names_file_line)
    # the generators read their devices from the schematic: a bad device stops them, naming it
    sed 's/^XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8/XMN0 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5/' views/cdl/upduo.cdl > "$run/bad.cdl"
    expect_error "bad.cdl:" "$gen" --cdl "$run/bad.cdl" --cell upd_inv_1 --gds "$out"
    expect_error "XMN0: unknown model 'sky130_fd_pr__nfet_g5v0d10v5'" "$gen" --cdl "$run/bad.cdl" --cell upd_inv_1 --gds "$out";;
  unknown_option) expect_error "unknown option '--colour'" "$gen" --colour red --cell upd_inv_1 --gds "$out";;
  *) fail "unknown case";;
esac
echo "PASS $case_"; echo "1 passed, 0 failed"
