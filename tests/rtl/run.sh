#!/usr/bin/env bash
set -euo pipefail
out="$1"
mkdir -p "$out"
iverilog -g2012 -Wall -o "$out/pi_filter_tb" rtl/*.sv tests/rtl/pi_filter_tb.sv
vvp -n "$out/pi_filter_tb"
