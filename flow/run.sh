#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
flow_home=${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow}

# ORFS's make targets of a run that stopped half way look complete, so every run starts empty.
rm -rf "$work"/{logs,objects,reports,results}
mkdir -p "$work"

make -C "$flow_home" \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" \
  synth floorplan place cts route finish
