#!/usr/bin/env bash
# ============================================================================
# build_sar.sh : compile rtl/sar.sv for d_cosim in Icarus
# ============================================================================
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out="$root/build/sar"
mkdir -p "$out"

# lint pass, warnings are errors
iverilog -g2012 -Wall -s sar -o /dev/null "$root/rtl/sar.sv" 2>"$out/lint.log" || {
    cat "$out/lint.log" >&2
    exit 1
}
if [ -s "$out/lint.log" ]; then
    cat "$out/lint.log" >&2
    exit 1
fi

# compiled design for ivlng
iverilog -g2012 -s sar -o "$out/sar.vvp" "$root/rtl/sar.sv"

# d_cosim model card, included by top/sar_cosim.spice through $ROOT.
# ngspice expands an environment variable in an .include path but not in
# a model card, so the card carries the path written out here. ngspice also
# lowers the case of sim_args, so an upper-case root only works under
# signoff, which links the file into each run folder.
case "$out" in
    *[A-Z]*) echo "note: $out has upper case, plain ngspice runs will not find sar.vvp" >&2 ;;
esac
printf '.model sar_rtl d_cosim simulation="ivlng" sim_args=["%s/sar.vvp"] delay=1e-9\n' "$out" >"$out/sar_rtl.model"

echo "built $out/sar.vvp and $out/sar_rtl.model"
