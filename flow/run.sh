#!/usr/bin/env bash
# usage: flow/run.sh [RUN_FOLDER], by default build/flow/run
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow/run}")
: "${FLOW_HOME:=/opt/orfs/flow}"
export FLOW_HOME

# a stale report must never be read as this run's
mkdir -p "$work"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# The flow runs from the run folder, because the final report's extraction
# writes a scratch file into the working directory.
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-2}" finish
