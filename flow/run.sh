#!/usr/bin/env bash
# Stock OpenROAD flow of sar_ctrl
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
flow_home=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export TMPDIR=/tmp

# Take two cores at most, so that the flow can run beside other benches
cores=$(nproc)
cores=$(( cores < ${FLOW_CORES:-2} ? cores : ${FLOW_CORES:-2} ))

# Start from an empty run folder
rm -rf "$work"
mkdir -p "$work"
echo "flow: run folder $work, $cores cores"

# Copy the DRC deck to run on one thread
sed 's/^threads([0-9]*)/threads(1)/' "$flow_home/platforms/sky130hd/drc/sky130hd.lydrc" > "$work/sky130hd.lydrc"
grep -q '^threads(1)' "$work/sky130hd.lydrc"

# Run synthesis to the routed, filled design, then KLayout's DRC
cd "$work"
for target in synth floorplan place cts route finish drc; do
  echo "flow: $target"
  make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES="$cores" KLAYOUT_DRC_FILE="$work/sky130hd.lydrc" "$target" \
    > "$work/make_$target.log" 2>&1 || { tail -30 "$work/make_$target.log"; echo "flow: $target failed"; exit 1; }
done
echo "flow: done"
