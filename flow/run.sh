#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

for tool in make openroad yosys; do
    command -v "$tool" > /dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "no OpenROAD flow at FLOW_HOME='${FLOW_HOME:-}'" >&2; exit 1; }

# every run starts empty, so a stale step never stands in for a failed one
rm -rf "$work/orfs" "$work/signoff"
mkdir -p "$work/orfs" "$work/signoff"

# make runs in the work folder, because the flow's tools write stray files into their working folder
export MISSCA_ROOT=$root
started=$(date +%s)
(cd "$work/orfs" && make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" WORK_HOME="$work/orfs" \
    DESIGN_CONFIG="$root/flow/config.mk" finish) > "$work/orfs.log" 2>&1 \
    || { tail -40 "$work/orfs.log" >&2; echo "the OpenROAD flow failed; log in $work/orfs.log" >&2; exit 1; }
echo "flow_seconds $(( $(date +%s) - started ))" > "$work/signoff/time.txt"

# timing one corner at a time, and power at the typical corner, on the routed database
results=$work/orfs/results/ihp-sg13g2/missca_logic/base
for corner in slow fast typ; do
    MISSCA_CORNER=$corner MISSCA_RESULTS=$results MISSCA_REPORTS=$work/signoff \
        openroad -no_init -threads 1 -exit "$root/flow/reports.tcl" > "$work/signoff/$corner.log" 2>&1 \
        || { tail -20 "$work/signoff/$corner.log" >&2; echo "timing at $corner failed" >&2; exit 1; }
done
