#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=${1:?usage: flow/run.sh RUN_FOLDER}
mkdir -p "$run"
run=$(cd "$run" && pwd)

export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export NUM_CORES=${NUM_CORES:-1}

# yosys's abc hangs under a long TMPDIR
export TMPDIR=/tmp

[ -f "$FLOW_HOME/Makefile" ] || { echo "no OpenROAD flow at $FLOW_HOME" >&2; exit 1; }

# start clean, so that make reuses nothing of an earlier run here
rm -rf "$run/logs" "$run/objects" "$run/reports" "$run/results"

orfs=(make -C "$run" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run")

# stock flow, synthesis to the final report, and the platform's DRC deck on the final layout
"${orfs[@]}" finish
"${orfs[@]}" drc

# worst slack of each corner on the final database
"${orfs[@]}" run RUN_SCRIPT="$root/flow/sta.tcl" RUN_LOG_NAME_STEM=7_sta
