#!/bin/sh
# ----------------------------------------------------------------------
# run.sh    ossra_cal through the kit's stock OpenROAD flow
# ----------------------------------------------------------------------

set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME must name the kit's OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must name the kit}"

# Every run starts clean, so no stage is taken from an earlier one.
rm -rf "$work"
mkdir -p "$work"

# The abstract step writes the LEF and a Liberty model for each of CORNERS.
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish generate_abstract
