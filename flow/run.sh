#!/usr/bin/env bash
set -euo pipefail

flow_dir=$(cd "$(dirname "$0")" && pwd)
work=$(realpath -m "${1:-build/flow}")
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}

# Yosys-abc hangs under a long TMPDIR
export TMPDIR=/tmp

# The stock makefile does not follow changes to the configuration, so every run starts from synthesis.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$work"
cd "$work"

# Two threads at most, the flow's own included
make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$flow_dir/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES=2 \
  finish
