#!/usr/bin/env bash
# Usage: drc_klayout.sh GDS TOP DECK REPORT RUN_DIR      DECK: mr | lydrc
#   mr    : $PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc with -rd feol=1 -rd beol=1
#           -rd offgrid=1 and thr=1 (it checks nothing unless told; one thread per run).
#   lydrc : a run-time copy of the kit's sky130A.lydrc in RUN_DIR whose only change is the line
#           `FEOL    = false` set to true (checked: exactly one line differs).  The deck itself
#           calls threads(4) and reads the GDS's top cell; the database must name TOP.
# Writes RUN_DIR/<deck>.lyrdb and REPORT ("<category>: <count>" lines, then "total: N").
# Exit 0 only when REPORT exists and its total is 0; 1 on violations or a failed run.
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
source "$here/common.sh"
require_kit drc_klayout.sh
[ $# -eq 5 ] || { echo "usage: drc_klayout.sh GDS TOP mr|lydrc REPORT RUN_DIR" >&2; exit 2; }
gds=$(need_file drc_klayout.sh "$1" GDS); top=$2; deck=$3; report=$(realpath -m "$4"); run=$5
py=${PYTHON_EXE:-python3}
decks="$PDK_ROOT/sky130A/libs.tech/klayout/drc"
# The top must be in the GDS (the mr deck selects it); the lydrc deck reads the GDS's own top
# cell, so there TOP must be the only one.  Checked before the 4-6 s run.
"$py" - "$gds" "$top" "$deck" <<'PYEOF' || exit 2
import sys
import klayout.db as db
gds, top, deck = sys.argv[1:]
ly = db.Layout()
ly.read(gds)
tops = [c.name for c in ly.top_cells()]
if ly.cell(top) is None:
    sys.exit(f"drc_klayout.sh: no cell '{top}' in {gds}")
if deck == "lydrc" and tops != [top]:
    sys.exit(f"drc_klayout.sh: lydrc checks the GDS's top cell, and {gds} has top cells {tops}, not only '{top}'")
PYEOF
mkdir -p "$run" "$(dirname "$report")"
run=$(realpath "$run")
rm -f "$report" "$run/$deck.lyrdb"
lyrdb="$run/$deck.lyrdb"
case "$deck" in
  mr)
    script="$decks/sky130A_mr.drc"
    [ -f "$script" ] || { echo "drc_klayout.sh: kit deck '$script' missing" >&2; exit 2; }
    args=(-rd input="$gds" -rd top_cell="$top" -rd report="$lyrdb"
          -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1) ;;
  lydrc)
    kit="$decks/sky130A.lydrc"
    [ -f "$kit" ] || { echo "drc_klayout.sh: kit deck '$kit' missing" >&2; exit 2; }
    script="$run/sky130A_feol.lydrc"
    sed 's/^FEOL\( *\)= false\b/FEOL\1= true/' "$kit" >"$script"
    changes=$(diff "$kit" "$script" || true)
    ndiff=$(grep -c '^>' <<<"$changes" || true)
    if [ "$ndiff" -ne 1 ] || ! grep -q '^> FEOL *= true' <<<"$changes"; then
        echo "drc_klayout.sh: run-time lydrc copy differs from the kit deck in $ndiff lines (want exactly the FEOL line)" >&2
        exit 1
    fi
    args=(-rd input="$gds" -rd report="$lyrdb") ;;
  *) echo "drc_klayout.sh: unknown deck '$deck' (mr or lydrc)" >&2; exit 2 ;;
esac
( cd "$run" && klayout -b -r "$script" "${args[@]}" >"drc_$deck.log" 2>&1 ) || {
    echo "drc_klayout.sh: klayout failed for $top ($deck); see $run/drc_$deck.log" >&2; exit 1; }
[ -s "$lyrdb" ] || { echo "drc_klayout.sh: no report database for $top ($deck); see $run/drc_$deck.log" >&2; exit 1; }
if "$py" "$here/lyrdb_summary.py" "$lyrdb" "$top" "$deck" "$report"; then
    echo "drc_klayout.sh: PASS $top ($deck): 0 items"
else
    [ -s "$report" ] || { echo "drc_klayout.sh: no summary for $top ($deck)" >&2; exit 1; }
    echo "drc_klayout.sh: FAIL $top ($deck): $(sed -n 's/^total: //p' "$report") items (see $report)" >&2
    exit 1
fi
