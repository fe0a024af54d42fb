#!/usr/bin/env bash
# Usage: extract.sh GDS TOP MODE OUT_SPICE RUN_DIR
#   MODE lvs: devices and connectivity; MODE rc: R+C netlist for simulation;
#   MODE dc: devices and connectivity with touching ports kept apart by 0-ohm resistors
#   (for DC continuity checks of probe labels; see extract.tcl).
# Runs Magic in RUN_DIR (created, must be the caller's own); fails if Magic fails or writes nothing.
# OUT_SPICE is written only once the netlist is accepted: a refused one never stays behind as
# OUT_SPICE (it is kept in RUN_DIR as refused.spice to be looked at).  OUT_SPICE holds the netlist
# in canonical order (canonical.py), the same file for every run on one GDS; Magic's own stays in
# RUN_DIR as netlist_MODE.spice.
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
source "$here/common.sh"
require_kit extract.sh
[ $# -eq 5 ] || { echo "usage: extract.sh GDS TOP lvs|rc|dc OUT_SPICE RUN_DIR" >&2; exit 2; }
case "$3" in lvs|rc|dc) ;; *) echo "extract.sh: unknown mode '$3' (lvs, rc or dc)" >&2; exit 2;; esac
gds=$(need_file extract.sh "$1" GDS); top=$2; mode=$3; out=$(realpath -m "$4"); run=$5
rc="$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
mkdir -p "$run" "$(dirname "$out")"
rm -f "$out"
new="$(realpath -m "$run")/netlist_$mode.spice"   # Magic writes here; it becomes OUT_SPICE once accepted
rm -f "$new" "$run/refused.spice"
# Magic extracts pin shapes as conductor: refuse a layout whose pins are off the drawn layer.
"${PYTHON_EXE:-python3}" "$here/pin_cover.py" "$gds" "$top" || {
    echo "extract.sh: $top has pin shapes off their drawn layer (Magic would extract them as metal)" >&2; exit 1; }
( cd "$run" && UPD_GDS="$gds" UPD_TOP="$top" UPD_MODE="$mode" UPD_OUT="$new" \
    magic -dnull -noconsole -rcfile "$rc" "$here/extract.tcl" </dev/null >extract_$mode.log 2>&1 ) || {
    echo "extract.sh: magic failed for $top ($mode): $(grep -h '^extract.tcl:' "$run/extract_$mode.log" | head -1) (see $run/extract_$mode.log)" >&2; exit 1; }
[ -s "$new" ] || { echo "extract.sh: magic wrote no netlist for $top ($mode); see $run/extract_$mode.log" >&2; exit 1; }
grep -q "^\.subckt $top\b\|^\.subckt $top " "$new" || { echo "extract.sh: no subckt '$top' in $new" >&2; exit 1; }
# An R+C netlist is flat (extract.tcl extracts a flat copy of TOP: one .subckt) and holds no
# negative capacitor (see rc_sane.py).
if [ "$mode" = rc ]; then
  n=$(grep -ci '^\.subckt' "$new" || true)
  [ "$n" -eq 1 ] || { mv "$new" "$run/refused.spice"
    echo "extract.sh: $top R+C netlist refused: $n .subckt blocks, expected one (kept as $run/refused.spice)" >&2; exit 1; }
  why=$("${PYTHON_EXE:-python3}" "$here/rc_sane.py" "$new" 2>&1) || {
    mv "$new" "$run/refused.spice"
    echo "extract.sh: $top R+C netlist refused: $why (kept as $run/refused.spice)" >&2; exit 1; }
fi
# Every netlist is written in one canonical order (canonical.py; scripts/upduo/spice.py,
# canonical_text): Magic writes the same elements in another order on each run, and ngspice's
# figures follow the order in their last digits.  Magic's own netlist stays in RUN_DIR.
canon="$(realpath -m "$run")/canonical_$mode.spice"
rm -f "$canon"
why=$("${PYTHON_EXE:-python3}" "$here/canonical.py" "$new" "$canon" 2>&1) || {
    rm -f "$canon"; mv "$new" "$run/refused.spice"
    echo "extract.sh: $top netlist ($mode) refused: $why (kept as $run/refused.spice)" >&2; exit 1; }
mv "$canon" "$out"
