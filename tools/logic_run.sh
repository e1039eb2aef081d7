#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

# the logic bench over both plant tables, its log on stdout; a crash or a cut log fails
out="$1"
mkdir -p "$out"
iverilog -g2012 -o "$out/logic_bench" -s logic_bench -I benches/logic rtl/*.sv benches/logic/logic_bench.sv \
    2> "$out/compile.log" || { cat "$out/compile.log" >&2; exit 1; }
vvp -n "$out/logic_bench" +tables=tests/cases/plant_tt.txt +second=tests/cases/plant_ss.txt +second_name=ss \
    > "$out/logic_bench.log"
grep -q '\$finish called' "$out/logic_bench.log" || { echo "logic bench did not finish" >&2; exit 1; }
cat "$out/logic_bench.log"
