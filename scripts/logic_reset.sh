#!/bin/sh
set -eu
cd "$(dirname "$0")/.."

build=build/rtl
mkdir -p "$build"
iverilog -g2012 -Wall -o "$build/tb_reset.vvp" rtl/calibration.sv rtl/tb_reset.sv
vvp -n "$build/tb_reset.vvp" > "$build/tb_reset.log"

grep '^unknown with' "$build/tb_reset.log" >&2 || true
grep -E '^unknown_outputs = [0-9]+$' "$build/tb_reset.log"
