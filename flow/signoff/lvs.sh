#!/usr/bin/env bash
# Usage: lvs.sh LAYOUT_GDS TOP SCHEMATIC REPORT RUN_DIR
#   SCHEMATIC: .cdl or .spice holding .SUBCKT TOP and every subckt it uses (for an arrangement:
#   views/cdl/upduo.cdl plus the wrapper from `place.py spice`).
# Steps (all in RUN_DIR): Magic LVS extraction (extract.sh ... lvs) -> layout.spice; the
# schematic copied to schematic.spice (netgen refuses a .cdl name); netgen -batch lvs with
# setup.tcl -> netgen.txt/netgen.json; lvs_check.py decides and writes REPORT.
# setup.tcl is a run-time copy of the kit's sky130A_setup.tcl written by netgen_setup.py: only
# the MOSFET tolerance lines differ ({w 0.01} {l 0.01} -> {w 1e-6} {l 1e-6}, relative), so a W
# or L one grid step off is a property error; 1e-6, not 0, because finger widths summed by
# netgen differ from the schematic's W by float rounding.  netgen_setup.py checks that the copy
# differs from the kit's file in exactly those lines and refuses (exit 2) otherwise.
# Exit 0 only when REPORT exists and says PASS (netgen's exit code is not trusted).
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
source "$here/common.sh"
require_kit lvs.sh
[ $# -eq 5 ] || { echo "usage: lvs.sh LAYOUT_GDS TOP SCHEMATIC REPORT RUN_DIR" >&2; exit 2; }
gds=$(need_file lvs.sh "$1" GDS); top=$2; sch=$(need_file lvs.sh "$3" schematic)
report=$(realpath -m "$4"); run=$5
py=${PYTHON_EXE:-python3}
setup="$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl"
[ -f "$setup" ] || { echo "lvs.sh: kit 'sky130A' has no netgen setup '$setup'" >&2; exit 2; }
grep -qi "^\.subckt[[:space:]]\+$top\([[:space:]]\|$\)" "$sch" || {
    echo "lvs.sh: schematic '$3' has no .SUBCKT $top" >&2; exit 2; }
mkdir -p "$run"
run=$(realpath "$run")
rm -f "$report" "$run"/layout.spice "$run"/schematic.spice "$run"/netgen.txt "$run"/netgen.json "$run"/setup.tcl
"$py" "$here/netgen_setup.py" "$setup" "$run/setup.tcl" >"$run/setup.log" || {
    echo "lvs.sh: refusing the kit's netgen setup (reason above)" >&2; exit 2; }
mkdir -p "$(dirname "$report")"
"$here/extract.sh" "$gds" "$top" lvs "$run/layout.spice" "$run/extract"
cp "$sch" "$run/schematic.spice"
( cd "$run" && netgen -batch lvs "layout.spice $top" "schematic.spice $top" setup.tcl netgen.txt -json \
    </dev/null >netgen.log 2>&1 ) || {
    echo "lvs.sh: netgen failed for $top; see $run/netgen.log" >&2; exit 1; }
if "$py" "$here/lvs_check.py" "$top" "$run/layout.spice" "$run/schematic.spice" \
        "$run/netgen.txt" "$run/netgen.json" "$report" && [ "$(tail -1 "$report")" = "result: PASS" ]; then
    echo "lvs.sh: PASS $top"
else
    [ -s "$report" ] || { echo "lvs.sh: no LVS report for $top" >&2; exit 1; }
    echo "lvs.sh: FAIL $top (see $report)" >&2; exit 1
fi
