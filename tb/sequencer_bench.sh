#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# sequencer_bench.sh
# Builds and runs the sequencer testbench
# ------------------------------------------------------------------------------
set -euo pipefail

# ---------------------------------------------------------------- channels
channels="${1:-1}"
case "$channels" in
    1) default_work=build/tb/sequencer_bench ;;
    4) default_work=build/tb/sequencer_quad_bench ;;
    *) echo "sequencer_bench: channels must be 1 or 4, not $channels" >&2; exit 1 ;;
esac

work="${SIGNOFF_DIR:-$default_work}"
mkdir -p "$work"
work="$(cd "$work" && pwd)"

# ---------------------------------------------------------------- build
if ! verilator --binary --timing --timescale 1ns/1ps --build-jobs 2 \
        --top-module sequencer_tb -GCHANNELS="$channels" -Mdir "$work/obj" -o sequencer_tb \
        tb/sequencer_tb.sv tb/sequencer_vector.sv rtl/sequencer.sv > "$work/build.log" 2>&1; then
    tail -n 40 "$work/build.log" >&2
    echo "sequencer_bench: Verilator build failed" >&2
    exit 1
fi

# ---------------------------------------------------------------- run
status=0
"$work/obj/sequencer_tb" > "$work/run.log" 2>&1 || status=$?
grep -v '^- ' "$work/run.log" | grep -v '^failures = ' || true
if [ "$status" -ne 0 ]; then
    echo "sequencer_bench: simulation exited with status $status" >&2
    exit 1
fi

# ---------------------------------------------------------------- result
count="$(grep -cE '^failures = [0-9]+$' "$work/run.log" || true)"
if [ "$count" != 1 ]; then
    echo "sequencer_bench: no single failures line in $work/run.log" >&2
    exit 1
fi
grep -E '^failures = [0-9]+$' "$work/run.log"
