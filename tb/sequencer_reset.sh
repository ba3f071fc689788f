#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# sequencer_reset.sh
# Runs the sequencer's unknown-output test in Icarus
# ------------------------------------------------------------------------------
set -euo pipefail

# ---------------------------------------------------------------- channels
channels="${1:-1}"
case "$channels" in
    1) default_work=build/tb/sequencer_reset ;;
    4) default_work=build/tb/sequencer_quad_reset ;;
    *) echo "sequencer_reset: channels must be 1 or 4, not $channels" >&2; exit 1 ;;
esac

work="${SIGNOFF_DIR:-$default_work}"
mkdir -p "$work"
work="$(cd "$work" && pwd)"

# ---------------------------------------------------------------- build
if ! iverilog -g2012 -o "$work/sequencer_reset.vvp" -s sequencer_reset_tb \
        -P sequencer_reset_tb.CHANNELS="$channels" \
        tb/sequencer_reset_tb.sv tb/sequencer_vector.sv rtl/sequencer.sv > "$work/build.log" 2>&1; then
    cat "$work/build.log" >&2
    echo "sequencer_reset: Icarus compile failed" >&2
    exit 1
fi

# ---------------------------------------------------------------- run
status=0
vvp -n "$work/sequencer_reset.vvp" > "$work/run.log" 2>&1 || status=$?
grep -v '^unknown_outputs = ' "$work/run.log" || true
if [ "$status" -ne 0 ]; then
    echo "sequencer_reset: simulation exited with status $status" >&2
    exit 1
fi

# ---------------------------------------------------------------- result
count="$(grep -cE '^unknown_outputs = [0-9]+$' "$work/run.log" || true)"
if [ "$count" != 1 ]; then
    echo "sequencer_reset: no single unknown_outputs line in $work/run.log" >&2
    exit 1
fi
grep -E '^unknown_outputs = [0-9]+$' "$work/run.log"
