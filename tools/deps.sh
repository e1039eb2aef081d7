#!/usr/bin/env bash
set -euo pipefail

# debian packages the benches and tests use, and any a target adds
packages=(make tcl8.6 patch git "$@")
missing=()
for package in "${packages[@]}"; do
    dpkg -s "$package" >/dev/null 2>&1 || missing+=("$package")
done
if ((${#missing[@]})); then
    apt-get update -q
    DEBIAN_FRONTEND=noninteractive apt-get install -y -q "${missing[@]}"
fi

# tools of the machine image, which no registry serves
for tool in ngspice iverilog vvp yosys openvaf openroad klayout signoff; do
    command -v "$tool" >/dev/null || { echo "deps: $tool is not installed; the project needs it" >&2; exit 1; }
done
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || { echo "deps: PDK_ROOT does not hold sky130A" >&2; exit 1; }
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "deps: FLOW_HOME does not hold the stock OpenROAD flow" >&2; exit 1; }
