#!/usr/bin/env bash
# Lap controller flow
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="${1:-$root/build/flow}"
shift || true
mkdir -p "$work"
work="$(cd "$work" && pwd)"
log="$work/flow.log"

# Further arguments set ORFS variables, for trials
overrides=("$@")

# Start from an empty work folder, so that no step is taken from an earlier run
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$log"
cd "$work"

# Run the flow's steps one at a time. Under make check the outer make's jobserver
# reaches this script through MAKEFLAGS, and the flow's steps then race each other.
unset MAKEFLAGS MFLAGS MAKELEVEL

orfs() {
    make -j1 -f "$FLOW_HOME/Makefile" --no-print-directory \
        DESIGN_CONFIG="$root/flow/config.mk" FLOW_HOME="$FLOW_HOME" WORK_HOME="$work" \
        NUM_CORES=1 "${overrides[@]}" "$@" >>"$log" 2>&1
}

fail() {
    echo "flow: $1 failed, the end of $log follows" >&2
    tail -n 30 "$log" >&2
    exit 1
}

# Run the stock flow to the final layout on one core
echo "flow: ORFS on lapctl in $work, log in $log"
start=$SECONDS
orfs finish || fail "the stock flow"
echo "flow: routed in $((SECONDS - start)) s"

# Time the routed layout at both corners and check its routing
orfs run RUN_SCRIPT="$root/flow/timing.tcl" RUN_LOG_NAME_STEM=7_timing || fail "the routed timing"
echo "flow: timed in $((SECONDS - start)) s"
