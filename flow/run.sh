#!/usr/bin/env bash
# Runs the kit's stock OpenROAD flow on the test-mode sequencer, in build/flow or $FLOW_WORK.
set -euo pipefail
cd "$(dirname "$0")/.."

export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PUDEX_ROOT=$PWD
work=$(realpath -m "${FLOW_WORK:-build/flow}")

[ -f "$FLOW_HOME/Makefile" ] || { echo "missing flow: $FLOW_HOME/Makefile"; exit 1; }
for tool in yosys openroad; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool"; exit 1; }
done
# the folder is emptied, so it must be a build folder and never the flow's own tree
case $work/ in
  "$PUDEX_ROOT"/build/?*) ;;
  "$PUDEX_ROOT"/*|"$(realpath -m "$FLOW_HOME")"/*|/) echo "refused flow folder $work"; exit 1;;
esac

# a fresh folder every run, so that no stage is taken as up to date
rm -rf "$work"
mkdir -p "$work"
make --no-print-directory -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$PUDEX_ROOT/flow/config.mk" WORK_HOME="$work" FLOW_HOME="$FLOW_HOME" \
  NUM_CORES="${FLOW_CORES:-2}" YOSYS_EXE="$(command -v yosys)" OPENROAD_EXE="$(command -v openroad)" \
  finish >"$work/flow.log" 2>&1 || { tail -40 "$work/flow.log"; echo "flow failed, see $work/flow.log"; exit 1; }
