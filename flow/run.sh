#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh
# Runs the sequencer through the stock OpenROAD flow
# ------------------------------------------------------------------------------
set -euo pipefail

# ---------------------------------------------------------------- channels
channels="${1:-1}"
case "$channels" in
    1) variant=base; default_work=build/flow ;;
    4) variant=quad; default_work=build/flow_quad ;;
    *) echo "run.sh: channels must be 1 or 4, not $channels" >&2; exit 1 ;;
esac

# Yosys's abc hangs where TERM is unset and TMPDIR is long.
export TMPDIR=/tmp
export WORK_HOME
WORK_HOME=$(realpath -m "${SIGNOFF_DIR:-$default_work}")

flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$WORK_HOME"
      FLOW_VARIANT="$variant" CHANNELS="$channels")
design=ihp-sg13g2/sequencer/$variant
log=$WORK_HOME/flow.log

# ---------------------------------------------------------------- flow
rm -rf "$WORK_HOME"/{results,logs,reports,objects}
mkdir -p "$WORK_HOME"
"${flow[@]}" finish > "$log" 2>&1 || { tail -n 40 "$log" >&2; exit 1; }

# ---------------------------------------------------------------- timing
# Slack comes from a separate OpenSTA run on the final design, with the
# flow's extracted parasitics, both corners' Liberty and flow/constraint.sdc.
"${flow[@]}" run RUN_SCRIPT="$PWD/flow/slack.tcl" >> "$log" 2>&1 || { tail -n 40 "$log" >&2; exit 1; }

# ---------------------------------------------------------------- figures
python3 -m biaxel.flow_reports \
    "$WORK_HOME/reports/$design/slack_corners.txt" \
    "$WORK_HOME/logs/$design/5_2_route.json" \
    "$WORK_HOME/reports/$design/design_rules.txt"
