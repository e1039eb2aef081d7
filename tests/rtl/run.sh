#!/usr/bin/env bash
set -euo pipefail
out="$1"
mkdir -p "$out"
for bench in tests/rtl/*_tb.sv; do
    top=$(basename "$bench" .sv)
    iverilog -g2012 -Wall -o "$out/$top" rtl/*.sv "$bench"
    vvp -n "$out/$top"
done
