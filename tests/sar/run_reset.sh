#!/bin/sh
# run the SAR reset test in Icarus Verilog from the project root
set -e
cd "$(dirname "$0")/../.."
out=build/sar/reset
mkdir -p "$out"
iverilog -g2012 -o "$out/sar_reset.vvp" rtl/sar.sv tests/sar/sar_reset.sv
vvp -n "$out/sar_reset.vvp" > "$out/run.log" 2>&1 || { cat "$out/run.log"; exit 1; }
cat "$out/run.log"
grep -q '^unknown_outputs = [0-9]*$' "$out/run.log"
