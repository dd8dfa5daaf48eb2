#!/usr/bin/env bash
# ======================================================================================================
# sequencer.sh    sequencer through the kit's OpenROAD flow
# ======================================================================================================
set -euo pipefail

# Run from the project's root. Every output stays under build/flow, never in the flow's own tree.
flow_home=${FLOW_HOME:-/opt/orfs/flow}
root=$(pwd)
work=build/flow
cores=3

rm -rf "$work"
mkdir -p "$work"

fail() {
    tail -n 30 "$2" >&2 || true
    echo "sequencer flow: $1 failed, see $2" >&2
    exit 1
}

# ------------------------------------------------------------------------------------------------------
# Stock flow, synthesis to final database
# ------------------------------------------------------------------------------------------------------
(cd "$work" && make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" \
    DESIGN_CONFIG="$root/flow/sequencer.mk" NUM_CORES=$cores finish) \
    > "$work/flow.log" 2>&1 || fail "the flow" "$work/flow.log"

# ------------------------------------------------------------------------------------------------------
# Kit DRC
# ------------------------------------------------------------------------------------------------------
# The global density and fill rules are left out, because they apply to the whole chip.
rm -f "$work/drc.lyrdb"
klayout -b -r "$flow_home/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc" \
    -rd in_gds="$work/results/ihp-sg13g2/sequencer/base/6_final.gds" \
    -rd report_file="$root/$work/drc.lyrdb" -rd densityRules=false \
    > "$work/drc.log" 2>&1 || fail "DRC" "$work/drc.log"

# ------------------------------------------------------------------------------------------------------
# Slack and violations
# ------------------------------------------------------------------------------------------------------
FLOW_WORK="$work" openroad -exit -no_init -threads $cores flow/figures.tcl \
    > "$work/figures.log" 2>&1 || fail "the figures" "$work/figures.log"
cat "$work/figures.txt"
