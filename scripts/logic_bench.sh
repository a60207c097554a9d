#!/bin/sh
set -eu
cd "$(dirname "$0")/.."

build=build/rtl
mkdir -p "$build"
iverilog -g2012 -Wall -o "$build/tb_calibration.vvp" rtl/calibration.sv rtl/tb_calibration.sv
vvp -n "$build/tb_calibration.vvp" > "$build/tb_calibration.log"

grep '^error' "$build/tb_calibration.log" >&2 || true
grep -E '^failures = [0-9]+$' "$build/tb_calibration.log"
