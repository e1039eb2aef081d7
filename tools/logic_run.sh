#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

# the sign-off logic bench in its own folder, with the case logs of the three tables on stdout
out="$1"
mkdir -p "$out"
SIGNOFF_DIR="$out" tclsh benches/logic.tcl > "$out/figures.log"
for corner in ${LOGIC_TABLES:-tt ss ff}; do
    cat "$out/logic_bench_$corner.log"
done
