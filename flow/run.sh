#!/usr/bin/env bash
# twiga_ctrl through the stock ORFS flow, then slack at each corner and the kit's DRC
# usage: flow/run.sh [WORK]   (default build/flow; every output of the flow stays under WORK)
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)

for tool in make yosys openroad klayout; do
    command -v "$tool" >/dev/null || { echo "flow: $tool is not on the PATH" >&2; exit 1; }
done
[[ -n "${FLOW_HOME:-}" && -f "$FLOW_HOME/Makefile" ]] || { echo "flow: FLOW_HOME does not hold ORFS" >&2; exit 1; }

# a fresh run every time, so that no stale result is reported
rm -rf "$work"/{logs,objects,reports,results}

# Yosys's abc hangs under a long TMPDIR
export TWIGA_ROOT=$root WORK_HOME=$work NUM_CORES=2 TMPDIR=/tmp
cd "$work"
start=$SECONDS
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" finish drc > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow: the ORFS run failed, see $work/flow.log" >&2
    exit 1
fi
echo "flow_seconds = $(( SECONDS - start ))"

# one corner loaded at a time
export TWIGA_RESULTS=$work/results/ihp-sg13g2/twiga_ctrl/base
for corner in slow fast; do
    TWIGA_CORNER=$corner openroad -exit -no_init -threads 2 "$root/flow/timing.tcl" > "$work/timing_$corner.log" 2>&1 \
        || { tail -n 20 "$work/timing_$corner.log" >&2; echo "flow: timing at $corner failed" >&2; exit 1; }
done
