#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh : sequencer through the stock OpenROAD flow
# ---------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

# -- fresh build folder ------------------------------------------------------
# Every run starts from synthesis, so no stage is kept from an earlier setup.
rm -rf "$work"
mkdir -p "$work"
cd "$work"

flow() {
    make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" \
        ESPHAL_ROOT="$root" \
        WORK_HOME="$work" \
        NUM_CORES=2 \
        OPENROAD_EXE="$(command -v openroad)" \
        OPENSTA_EXE="$(command -v sta || command -v openroad)" \
        YOSYS_EXE="$(command -v yosys)" \
        "$@"
}

# -- route, report, DRC ------------------------------------------------------
flow finish > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log"; exit 1; }
flow drc >> "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log"; exit 1; }

cd "$root"
python3 -m esphal.flow "$work"
