#!/bin/sh
# Offset search reset test in Icarus
set -eu
cd "$(dirname "$0")/../.."
out="${SIGNOFF_DIR:-build/sar}"
mkdir -p "$out"

echo "compiling tests/sar/tb_reset.sv"
iverilog -g2012 -Wall -Wno-timescale -o "$out/tb_reset" tests/sar/tb_reset.sv rtl/offset_search.sv

# Run it and insist on the count, because a run that stops early prints none
vvp -n "$out/tb_reset" | tee "$out/tb_reset.log"
grep -q "^unknowns = [0-9][0-9]*$" "$out/tb_reset.log" || {
    echo "the reset test printed no count" >&2
    exit 1
}
