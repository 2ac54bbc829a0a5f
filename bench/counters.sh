#!/bin/sh
# Photon counter bench
set -eu
cd "$(dirname "$0")/.."
work=${SIGNOFF_DIR:-build/counters}
mkdir -p "$work"

# take the event list and counts from the model, or from the two files given
if [ $# -eq 2 ]; then
    events=$1
    counts=$2
else
    events=$work/events.hex
    counts=$work/counts.hex
    echo "counters: model vectors from model/typical.json"
    python3 -m model vectors model/typical.json "$events" "$counts"
fi

# build and run the testbench
echo "counters: compiling rtl/photon_counters.sv and tb/photon_counters_tb.sv"
iverilog -g2012 -Wall -o "$work/counters.vvp" rtl/photon_counters.sv tb/photon_counters_tb.sv
status=0
vvp -n "$work/counters.vvp" +events="$events" +counts="$counts" > "$work/counters.log" 2>&1 || status=$?
cat "$work/counters.log"
[ "$status" -eq 0 ] || { echo "counters: vvp stopped with status $status"; exit 1; }

# a run cut short prints no figures
for figure in mismatches addresses_checked reset_unknown_bits; do
    grep -q "^$figure = [0-9]" "$work/counters.log" || { echo "counters: no $figure printed"; exit 1; }
done
