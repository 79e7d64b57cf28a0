#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
flow_home=${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow}

# The bench's input stamp goes with the old run, so a run that stops half way is never reused.
rm -rf "$work"/{logs,objects,reports,results} "$work/inputs.sha256"
mkdir -p "$work"

make -C "$flow_home" \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" \
  synth floorplan place cts route finish
