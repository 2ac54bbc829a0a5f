#!/bin/sh
# Photon counter flow
set -eu
cd "$(dirname "$0")/.."
root=$(pwd)
work=$(cd "${SIGNOFF_DIR:-build}" && pwd)/counter_flow
rm -rf "$work"
mkdir -p "$work"
cores=${NUM_CORES:-2}
start=$(date +%s)

# write the constraints from the port timing table
export COUNTER_ROOT="$root"
export COUNTER_SDC="$work/photon_counters.sdc"
python3 flow/make_sdc.py README.md "$COUNTER_SDC"

# run the stock flow to the routed design
echo "counter_flow: OpenROAD flow on $cores cores in $work"
status=0
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores" \
    > "$work/flow.log" 2>&1 || status=$?
tail -n 20 "$work/flow.log"
[ "$status" -eq 0 ] || { echo "counter_flow: the flow stopped with status $status"; exit 1; }
results=$work/results/ihp-sg13g2/photon_counters/base
reports=$work/reports/ihp-sg13g2/photon_counters/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$reports/5_route_drc.rpt"; do
    [ -f "$file" ] || { echo "counter_flow: the flow wrote no $file"; exit 1; }
done

# time the routed design with one corner's Liberty at a time
platform=$FLOW_HOME/platforms/ihp-sg13g2/lib
export COUNTER_RESULTS="$results"
for corner in slow fast; do
    case $corner in
        slow) export COUNTER_LIBERTY="$platform/sg13g2_stdcell_slow_1p08V_125C.lib" ;;
        fast) export COUNTER_LIBERTY="$platform/sg13g2_stdcell_fast_1p32V_m40C.lib" ;;
    esac
    export COUNTER_CORNER=$corner
    openroad -no_init -exit flow/timing.tcl > "$work/timing_$corner.log" 2>&1 || {
        cat "$work/timing_$corner.log"; echo "counter_flow: timing at $corner stopped"; exit 1; }
    grep -E "^pulse_width_violations_${corner} = " "$work/timing_$corner.log" || true
    [ "$(grep -cE "^(setup|hold)_slack_${corner}_ns = -?[0-9]" "$work/timing_$corner.log")" -eq 2 ] || {
        cat "$work/timing_$corner.log"; echo "counter_flow: no slack at $corner"; exit 1; }
    grep -E "^(setup|hold)_slack_${corner}_ns = " "$work/timing_$corner.log"
done

# count the router's DRC and antenna violations
drc=$(grep -c "violation type" "$reports/5_route_drc.rpt" || true)
antenna=$(sed -n 's/^antenna_violations_slow = \([0-9][0-9]*\)$/\1/p' "$work/timing_slow.log")
[ -n "$antenna" ] || { echo "counter_flow: no antenna count"; exit 1; }
echo "counter_flow: $drc detailed-route DRC and $antenna antenna violations"
echo "route_violations = $((drc + antenna))"
end=$(date +%s)
echo "counter_flow: $((end - start)) s on $cores cores"
