#!/bin/sh
# Offset search through the OpenROAD flow
set -eu
cd "$(dirname "$0")/.."
root=$(pwd)

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
export NUM_CORES="${NUM_CORES:-2}"
export TMPDIR=/tmp
work="$root/build/flow"
results="$work/results/sky130hd/offset_search/base"
reports="$work/reports/sky130hd/offset_search/base"
logs="$work/logs/sky130hd/offset_search/base"

# Empty the previous build, so that a stale result is never reported
for folder in logs objects reports results; do
    rm -rf "$work/$folder/sky130hd/offset_search"
done
mkdir -p "$work"

# Run the flow to the routed and filled design
echo "running the flow in build/flow on $NUM_CORES cores"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish \
    > "$work/flow.log" 2>&1 || {
    tail -n 30 "$work/flow.log"
    echo "the flow failed, see build/flow/flow.log" >&2
    exit 1
}
echo "flow done"

for file in "$results/6_final.odb" "$results/6_final.spef" "$reports/5_route_drc.rpt" "$logs/5_2_route.log"; do
    if [ ! -f "$file" ]; then
        echo "missing $file" >&2
        exit 1
    fi
done

# Count routing DRC violations after detailed routing
# The report is empty when the router ends clean, so the router's last count in its log is read
# too, and the larger of the two is taken.
drc=$(grep -c "violation type" "$reports/5_route_drc.rpt" || true)
drc_log=$(sed -n 's/.*Number of violations = \([0-9][0-9]*\)\.*$/\1/p' "$logs/5_2_route.log" | tail -n 1)
if [ -z "$drc_log" ]; then
    echo "the router's log gives no violation count" >&2
    exit 1
fi
echo "detailed routing left $drc DRC violations in its report and $drc_log in its log"
if [ "$drc_log" -gt "$drc" ]; then
    drc=$drc_log
fi

# Check antennas and time both corners on the final database
out="${SIGNOFF_DIR:-$work}/final_checks.log"
FLOW_RESULTS="$results" openroad -no_init -exit "$root/flow/final_checks.tcl" > "$out" 2>&1 || {
    tail -n 30 "$out"
    echo "the final checks failed, see $out" >&2
    exit 1
}
grep "^corner\|^antenna" "$out" || true

antenna=$(sed -n 's/^antenna violations \([0-9][0-9]*\)$/\1/p' "$out")
setup=$(sed -n 's/^worst setup slack \(-\{0,1\}[0-9.]*\)$/\1/p' "$out")
hold=$(sed -n 's/^worst hold slack \(-\{0,1\}[0-9.]*\)$/\1/p' "$out")
if [ -z "$antenna" ] || [ -z "$setup" ] || [ -z "$hold" ]; then
    echo "the final checks printed no antenna count or slack" >&2
    exit 1
fi

echo "violations = $((drc + antenna))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
