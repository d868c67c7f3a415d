#!/bin/sh
# Offset search bench around the front end model in Icarus
set -eu
cd "$(dirname "$0")/../.."
out="${SIGNOFF_DIR:-build/sar}"
mkdir -p "$out"
rm -f "$out/tb_sar_bench" "$out/tb_sar_bench.log" "$out/tb_sar_bench.status"

echo "compiling tests/sar/tb_sar_bench.sv"
iverilog -g2012 -Wall -Wno-timescale -I tests/sar -o "$out/tb_sar_bench" tests/sar/tb_sar_bench.sv rtl/offset_search.sv

# Run it and keep vvp's status through the pipe
echo "running the bench"
{
    status=0
    vvp -n "$out/tb_sar_bench" || status=$?
    echo "$status" > "$out/tb_sar_bench.status"
} | tee "$out/tb_sar_bench.log"

# Insist on a clean exit and on the count, because a run that stops early prints none
status=$(cat "$out/tb_sar_bench.status" 2>/dev/null || echo "none")
if [ "$status" != 0 ]; then
    echo "vvp exited with status $status" >&2
    exit 1
fi
grep -q "^failures = [0-9][0-9]*$" "$out/tb_sar_bench.log" || {
    echo "the bench printed no count" >&2
    exit 1
}
