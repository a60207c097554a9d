#!/bin/sh
set -eu
cd "$(dirname "$0")/.."

bench=$1
figure=$2
build=build/rtl
mkdir -p "$build"
iverilog -g2012 -Wall -o "$build/$bench.vvp" rtl/calibration.sv "rtl/$bench.sv"
vvp -n "$build/$bench.vvp" > "$build/$bench.log"

grep -E '^(error|unknown with)' "$build/$bench.log" >&2 || true
grep -E "^$figure = [0-9]+\$" "$build/$bench.log"
