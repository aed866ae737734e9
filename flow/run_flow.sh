#!/bin/sh
# Honlo logic through the stock flow

set -eu

root=$(pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}/orfs
design=sky130hd/honlo_cal/base
rm -rf "$work"
mkdir -p "$work"

# Run in the bench's own folder, because OpenROAD writes scratch files into its working directory
cd "$work"
echo "flow: running honlo_cal through $FLOW_HOME on sky130hd in $work"
for stage in synth floorplan place cts route finish; do
    echo "flow: $stage"
    status=0
    env TMPDIR=/tmp HONLO_ROOT="$root" make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 "$stage" >> flow.log 2>&1 || status=$?
    if [ "$status" -ne 0 ]; then
        tail -n 30 flow.log
        echo "flow: error: the stock flow failed at $stage with status $status, log in $work/flow.log"
        exit 1
    fi
done
echo "flow: finished, reading the reports"

# Print the figures
cd "$root"
exec python3 flow/flow_figures.py "$work/reports/$design" "$work/logs/$design" "$work/results/$design"
