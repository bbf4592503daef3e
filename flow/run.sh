#!/usr/bin/env bash
# Logic from its SystemVerilog through the stock OpenROAD flow
set -euo pipefail

: "${FLOW_HOME:?set FLOW_HOME to the flow folder of OpenROAD-flow-scripts}"
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
cd "$root"

# Start from the sources every time
# The flow's make rules do not track this configuration, so old results would be kept.
rm -rf "$work"/{logs,objects,reports,results}
mkdir -p "$work"

# Run every stage up to the final report on two threads
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish
