#!/usr/bin/env bash
# ==============================================================================
# run.sh    compile and run one Icarus bench of the search
# ==============================================================================
# Usage: tb/run.sh sar_tb FIGURE
# The bench is compiled from rtl/sar.sv here, never from build/sar, so a
# patched copy of the sources is what runs.
set -euo pipefail

bench=$1
figure=$2
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work="${SIGNOFF_DIR:-$root/build}/$bench"
mkdir -p "$work"

# ---- compile, warnings are errors
if ! iverilog -g2012 -Wall -s "$bench" -o "$work/$bench.vvp" \
        "$root/rtl/sar.sv" "$root/tb/$bench.sv" 2>"$work/compile.log" || [ -s "$work/compile.log" ]; then
    cat "$work/compile.log" >&2
    echo "$bench: compile failed" >&2
    exit 1
fi

# ---- run
vvp -n "$work/$bench.vvp" >"$work/$bench.log" 2>&1 || {
    cat "$work/$bench.log"
    echo "$bench: vvp failed" >&2
    exit 1
}
cat "$work/$bench.log"

# The figure must be the last one printed, right before $finish.
last=$(grep -E '^[a-z_]+ = ' "$work/$bench.log" | tail -n 1)
case "$last" in
    "$figure = "[0-9]*) ;;
    *) echo "$bench: no $figure at the end of the run" >&2; exit 1 ;;
esac
