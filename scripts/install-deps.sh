#!/usr/bin/env bash
# Installs what Upduo uses, idempotently: Debian packages (only those missing), then checks that
# the EDA tools of the machine are on PATH and the kit is present.  Safe to run any number of times.
set -euo pipefail
pkgs=(make cmake g++ libboost-dev libeigen3-dev python3)
missing=()
for p in "${pkgs[@]}"; do
  dpkg-query -W -f='${Status}' "$p" 2>/dev/null | grep -q "install ok installed" || missing+=("$p")
done
if [ ${#missing[@]} -gt 0 ]; then
  echo "install-deps: installing ${missing[*]}"
  sudo=""; [ "$(id -u)" -eq 0 ] || sudo="sudo"
  $sudo env DEBIAN_FRONTEND=noninteractive apt-get update -qq
  $sudo env DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends "${missing[@]}"
fi
fail=0
for t in magic netgen klayout ngspice sta openroad yosys iverilog vvp; do
  command -v "$t" >/dev/null || { echo "install-deps: '$t' is not on PATH (it comes with the machine, not from a registry)" >&2; fail=1; }
done
[ -n "${PYTHON_EXE:-}" ] && [ -x "${PYTHON_EXE}" ] || { echo "install-deps: PYTHON_EXE (python with klayout and numpy) is not set" >&2; fail=1; }
[ -n "${FLOW_HOME:-}" ] && [ -f "${FLOW_HOME}/Makefile" ] || { echo "install-deps: FLOW_HOME (OpenROAD-flow-scripts) is not set" >&2; fail=1; }
pdk=${PDK:-sky130A}
[ "$pdk" = sky130A ] || { echo "install-deps: unknown kit '$pdk': Upduo supports sky130A" >&2; exit 2; }
[ -n "${PDK_ROOT:-}" ] && [ -d "${PDK_ROOT}/$pdk/libs.tech" ] || { echo "install-deps: kit '$pdk' not found under PDK_ROOT='${PDK_ROOT:-}'" >&2; exit 2; }
exit $fail
