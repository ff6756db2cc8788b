#!/bin/sh
# build and run the SAR Verilator testbench from the project root
set -e
cd "$(dirname "$0")/../.."
out=build/sar/tb
mkdir -p "$out"
# verilator 5.046 splits the long initial block into several functions and loses a fork's
# join state across the split (__Vfork_N__sync not declared), so functions are not split
verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style -j 1 --output-split-cfuncs 0 \
    --Mdir "$out" --top-module sar_tb -o sar_tb \
    rtl/sar.sv tests/sar/sar_tb.sv > "$out/build.log" 2>&1 || { cat "$out/build.log"; exit 1; }
"$out/sar_tb" +verilator+quiet > "$out/run.log" 2>&1 || { cat "$out/run.log"; exit 1; }
cat "$out/run.log"
grep -q '^failures = [0-9]*$' "$out/run.log"
