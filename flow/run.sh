#!/bin/bash
# dincap_ctrl through the stock OpenROAD flow at 100 MHz, then its figures
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME is not set}"

# The flow runs from a copy of its scripts, with the platforms read in place
rm -rf "$work"
mkdir -p "$work/orfs"
cp -r "$FLOW_HOME/Makefile" "$FLOW_HOME/scripts" "$FLOW_HOME/util" "$work/orfs/"
ln -s "$FLOW_HOME/platforms" "$work/orfs/platforms"

start=$SECONDS
make -C "$work/orfs" \
    FLOW_HOME="$work/orfs" WORK_HOME="$work" DINCAP_ROOT="$root" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    OPENROAD_EXE="$(command -v openroad)" OPENSTA_EXE="$(command -v sta)" YOSYS_EXE="$(command -v yosys)" \
    NUM_CORES="${NUM_CORES:-2}" \
    finish > "$work/flow.log" 2>&1 || { tail -30 "$work/flow.log"; echo "flow: make failed, see $work/flow.log" >&2; exit 1; }
echo "flow: finished in $((SECONDS - start)) s" >&2

python3 "$root/flow/figures.py" "$work"
