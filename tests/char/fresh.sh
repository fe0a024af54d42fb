#!/usr/bin/env bash
# Fixtures of the Liberty checks (tests/char/tests.cmake):
#   fresh.sh nets ROOT RUN_DIR          extract every cell of flow/char/cells.tsv from
#                                       build/gds/<cell>.gds (R+C) into RUN_DIR/net
#   fresh.sh lib CORNER ROOT RUN_DIR    characterize those netlists at CORNER into
#                                       RUN_DIR/upduo__CORNER.lib (a fresh run, same deck)
# Fails with one line naming what is missing.
set -euo pipefail
mode=$1; shift
py=${PYTHON_EXE:-python3}
cells() { awk '!/^#/ && NF {print $1}' flow/char/cells.tsv; }
case "$mode" in
  nets)
    root=$1 run=$2; cd "$root"
    rm -rf "$run/net"; mkdir -p "$run/net"
    for c in $(cells); do
      [ -f "build/gds/$c.gds" ] || { echo "FAIL: build/gds/$c.gds missing (make cells first)"; exit 1; }
      bash flow/signoff/extract.sh "build/gds/$c.gds" "$c" rc "$run/net/$c.rc.spice" "$run/ext_$c"
      echo "extracted $c"
    done ;;
  lib)
    corner=$1 root=$2 run=$3; cd "$root"
    args=()
    for c in $(cells); do
      [ -f "$run/net/$c.rc.spice" ] || { echo "FAIL: $run/net/$c.rc.spice missing (fixture nets)"; exit 1; }
      args+=("$c=$run/net/$c.rc.spice")
    done
    rm -f "$run/upduo__$corner.lib"
    "$py" flow/char/characterize.py "$corner" "$run/upduo__$corner.lib" "${args[@]}" \
      --run "$run/char_$corner" ;;
  *) echo "FAIL: unknown mode '$mode' (nets | lib)"; exit 2 ;;
esac
