#!/bin/bash
# Colfold sequencer through the stock OpenROAD flow

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build}/flow
results=$work/results/sky130hd/colfold_sequencer/base
reports=$work/reports/sky130hd/colfold_sequencer/base
lib=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Check the tools and the kit
: "${FLOW_HOME:?FLOW_HOME is not set}"
for tool in openroad yosys make; do
    command -v $tool > /dev/null || { echo "error: $tool is not on the PATH"; exit 1; }
done
for view in ss_n40C_1v60 ff_n40C_1v95; do
    test -f "$lib/sky130_fd_sc_hd__$view.lib" || { echo "error: missing Liberty view $view"; exit 1; }
done

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work"
start=$SECONDS

# Run the flow stage by stage
# Two threads leave the rest of the machine to other runs.
for stage in synth floorplan place cts route finish; do
    echo "flow: $stage"
    if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
            NUM_CORES=${NUM_CORES:-2} $stage > "$work/$stage.log" 2>&1; then
        tail -n 40 "$work/$stage.log"
        echo "error: the flow failed at $stage, see $work/$stage.log"
        exit 1
    fi
done
for file in 6_final.odb 6_final.spef; do
    test -f "$results/$file" || { echo "error: the flow wrote no $file"; exit 1; }
done
test -f "$reports/5_route_drc.rpt" || { echo "error: the flow wrote no routing DRC report"; exit 1; }

# Time the routed design at each corner
check_antennas=1
for corner in slow:ss_n40C_1v60 fast:ff_n40C_1v95; do
    name=${corner%%:*}
    echo "flow: timing at $name (sky130_fd_sc_hd__${corner#*:})"
    RESULTS_DIR=$results REPORT_DIR=$work CORNER_NAME=$name CHECK_ANTENNAS=$check_antennas \
        CORNER_LIB=$lib/sky130_fd_sc_hd__${corner#*:}.lib SDC_PATH=$root/flow/colfold_sequencer.sdc \
        openroad -no_init -exit "$root/flow/report.tcl" > "$work/timing_$name.log" 2>&1 \
        || { tail -n 40 "$work/timing_$name.log"; echo "error: timing at $name failed"; exit 1; }
    check_antennas=0
done

# Read a slack from a corner's log
figure() {
    local value
    value=$(awk -v key="$1" -v name="$2" '$1 == "corner" && $2 == name && $3 == key { print $4 }' "$work/timing_$2.log")
    [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || { echo "error: no $1 at $2 in $work/timing_$2.log" >&2; exit 1; }
    echo "$value"
}
setup_slow=$(figure setup_slack_ns slow)
setup_fast=$(figure setup_slack_ns fast)
hold_slow=$(figure hold_slack_ns slow)
hold_fast=$(figure hold_slack_ns fast)

# Count antenna and routing violations
# An empty DRC report also follows a router that stopped early, so the last
# count in the router's log must agree.
antenna=$(awk '$1 == "antenna_violations" { print $2 }' "$work/timing_slow.log")
[[ $antenna =~ ^[0-9]+$ ]] || { echo "error: no antenna count in $work/timing_slow.log"; exit 1; }
routing=$(grep -c 'violation type' "$reports/5_route_drc.rpt" || true)
router=$(sed -n 's/.*DRT-0199\] *Number of violations = \([0-9]*\)\./\1/p' "$work/logs/sky130hd/colfold_sequencer/base/5_2_route.log" | tail -n 1)
[[ $router =~ ^[0-9]+$ ]] || { echo "error: no final violation count in the detailed router's log"; exit 1; }
if (( router > routing )); then routing=$router; fi

# Print the figures
echo "routing_violations = $routing"
echo "antenna_violations = $antenna"
echo "setup_slack_slow_ns = $setup_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_slow_ns = $hold_slow"
echo "hold_slack_fast_ns = $hold_fast"
echo "violations = $((routing + antenna))"
echo "setup_slack_ns = $(python3 -c "print(min($setup_slow, $setup_fast))")"
echo "hold_slack_ns = $(python3 -c "print(min($hold_slow, $hold_fast))")"
echo "flow: took $(python3 -c "print(round(($SECONDS - $start) / 60, 1))") minutes"
