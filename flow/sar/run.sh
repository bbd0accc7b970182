#!/usr/bin/env bash
# ==============================================================================
# run.sh    OpenROAD flow of the search, and its slack and violations
# ==============================================================================
set -euo pipefail

: "${FLOW_HOME:?must name the ORFS flow folder}"

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
here="$root/flow/sar"
work="${SIGNOFF_DIR:-$root/build}/sar_flow"
platform="$FLOW_HOME/platforms/ihp-sg13g2"

rm -rf "$work"
mkdir -p "$work"

# ---- synthesis to routed design
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" \
        finish >"$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "sar_flow: the ORFS flow failed, log in $work/flow.log" >&2
    exit 1
fi
results="$work/results/ihp-sg13g2/sar/base"
reports="$work/reports/ihp-sg13g2/sar/base"
logs="$work/logs/ihp-sg13g2/sar/base"

# ---- each corner in a session of its own
# RC is scaled 10% up at the slow corner and 10% down at the fast one, since
# the platform's extraction rules hold one nominal corner.
time_corner() {
    local corner=$1 lib=$2 factor=$3
    SAR_CORNER=$corner SAR_RESULTS="$results" SAR_WORK="$work" SAR_LIB="$lib" \
    SAR_RCX_RULES="$platform/rcx_patterns.rules" SAR_RC_FACTOR=$factor \
    SAR_SDC_FILE="$here/constraint.sdc" \
        openroad -no_init -no_splash -exit "$here/timing.tcl" >"$work/timing_$corner.log" 2>&1 || {
        tail -n 20 "$work/timing_$corner.log" >&2
        echo "sar_flow: timing at $corner failed" >&2
        exit 1
    }
}
time_corner slow "$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib" 1.1
time_corner fast "$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" 0.9

# ---- figures
python3 "$here/figures.py" "$work/timing_slow.log" "$work/timing_fast.log" \
    "$logs/5_2_route.log" "$reports/5_route_drc.rpt"
