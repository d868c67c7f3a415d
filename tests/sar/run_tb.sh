#!/bin/sh
# Offset search testbench in Icarus
set -e
cd "$(dirname "$0")/../.."
mkdir -p build/sar
echo "compiling tests/sar/tb_offset_search.sv"
iverilog -g2012 -Wall -Wno-timescale -I tests/sar -o build/sar/tb_offset_search tests/sar/tb_offset_search.sv rtl/offset_search.sv
exec vvp -n build/sar/tb_offset_search
