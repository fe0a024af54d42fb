#!/usr/bin/env bash
# Usage: drc_magic.sh GDS TOP REPORT RUN_DIR
# Magic DRC in style drc(full) of TOP (with all its subcells) from GDS.  Writes REPORT: one line
# per rule message with its error count, then "total: N".  Exit 0 only when REPORT exists and
# its total is 0; 1 on violations or a failed run (Magic's own exit code is not trusted).
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
source "$here/common.sh"
require_kit drc_magic.sh
[ $# -eq 4 ] || { echo "usage: drc_magic.sh GDS TOP REPORT RUN_DIR" >&2; exit 2; }
gds=$(need_file drc_magic.sh "$1" GDS); top=$2; report=$(realpath -m "$3"); run=$4
rc="$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
mkdir -p "$run" "$(dirname "$report")"
rm -f "$report"
( cd "$run" && UPD_GDS="$gds" UPD_TOP="$top" UPD_REPORT="$report" \
    magic -dnull -noconsole -rcfile "$rc" "$here/drc_magic.tcl" </dev/null >drc_magic.log 2>&1 ) || {
    echo "drc_magic.sh: magic failed for $top: $(grep -h 'drc_magic.tcl:' "$run/drc_magic.log" | head -1) (see $run/drc_magic.log)" >&2; exit 1; }
[ -s "$report" ] || { echo "drc_magic.sh: no report for $top (see $run/drc_magic.log)" >&2; exit 1; }
total=$(sed -n 's/^total: \([0-9][0-9]*\)$/\1/p' "$report")
[ -n "$total" ] || { echo "drc_magic.sh: report $report has no total line" >&2; exit 1; }
if [ "$total" -ne 0 ]; then
    echo "drc_magic.sh: FAIL $top: $total Magic DRC errors (see $report)" >&2; exit 1
fi
echo "drc_magic.sh: PASS $top: 0 Magic DRC errors"
