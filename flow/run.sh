#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
cores=${NUM_CORES:-2}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
platform=$FLOW_HOME/platforms/ihp-sg13g2
lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

fail() { echo "flow: $*" >&2; exit 1; }
[ -f "$FLOW_HOME/Makefile" ] || fail "no ORFS flow at $FLOW_HOME"
command -v openroad >/dev/null || fail "openroad is not on PATH"

# FLOW
# Every stage starts afresh, so that no result older than the RTL is reused.
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/timing"
start=$(date +%s)
if ! (cd "$work" && make --no-print-directory -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores" finish) \
        >"$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    fail "the flow stopped, see $work/flow.log"
fi
results=$work/results/ihp-sg13g2/sequencer/base
[ -s "$results/6_final.odb" ] || fail "no 6_final.odb"

# TIMING
# slow: ss, 1.08 V, 125 C, RC 11% high. fast: ff, 1.32 V, -40 C, RC 11% low.
mkdir -p "$work/timing"
for corner in "slow sg13g2_stdcell_slow_1p08V_125C.lib 1.11" "fast sg13g2_stdcell_fast_1p32V_m40C.lib 0.89"; do
    set -- $corner
    if ! FLOW_CORNER=$1 FLOW_LIB=$lib/$2 FLOW_RC_FACTOR=$3 FLOW_ODB=$results/6_final.odb \
            FLOW_SDC=$root/flow/constraint.sdc FLOW_RCX_RULES=$platform/rcx_patterns.rules \
            FLOW_SPEF=$work/timing/$1.spef \
            openroad -no_init -threads "$cores" -exit "$root/flow/timing.tcl" >"$work/timing/$1.log" 2>&1; then
        tail -n 30 "$work/timing/$1.log" >&2
        fail "timing at the $1 corner stopped"
    fi
done

python3 "$root/flow/figures.py" --route "$work/logs/ihp-sg13g2/sequencer/base/5_2_route.json" \
    "$work/timing/slow.log" "$work/timing/fast.log"
echo "wall_time_s = $(( $(date +%s) - start ))"
