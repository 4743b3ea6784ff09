#!/usr/bin/env bash
# ------------------------------------------------------------
# run.sh  stock ORFS flow of sar_ctrl and its routed figures
# ------------------------------------------------------------
set -euo pipefail
shopt -s inherit_errexit

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
run=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$run"
run=$(cd "$run" && pwd)

lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rules_dir=$PDK_ROOT/sky130A/libs.tech/openlane
results=$run/results/sky130hd/sar_ctrl/base
reports=$run/reports/sky130hd/sar_ctrl/base
logs=$run/logs/sky130hd/sar_ctrl/base

fail() {
    echo "flow: $*" >&2
    exit 1
}

# ------------------------------------------------------------
# Flow
# ------------------------------------------------------------
# Every product of ORFS goes under WORK_HOME, and make runs from the run
# folder, so nothing is written into FLOW_HOME. One thread throughout.
rm -rf "$run/logs" "$run/objects" "$run/reports" "$run/results" "$run/judge"
mkdir -p "$run/judge"
if [ -z "${HOME:-}" ]; then
    export HOME=$run/home
    mkdir -p "$HOME"
fi
cd "$run"

echo "flow: ORFS in $run, log flow.log" >&2
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$run" NUM_CORES=1 > "$run/flow.log" 2>&1 \
    || { tail -n 30 "$run/flow.log" >&2; fail "ORFS stopped, see $run/flow.log"; }

# An empty report means no violation, but it must be there.
[ -s "$results/6_final.odb" ] || fail "missing $results/6_final.odb"
[ -s "$logs/5_2_route.log" ] || fail "missing $logs/5_2_route.log"
[ -f "$reports/5_route_drc.rpt" ] || fail "missing $reports/5_route_drc.rpt"

# ------------------------------------------------------------
# Detailed router's violations
# ------------------------------------------------------------
# The report lists each violation left after the last iteration, and the
# router's log gives their count, which must agree.
drc=$(grep -c 'violation type' "$reports/5_route_drc.rpt" || true)
drc_log=$(grep 'DRT-0199' "$logs/5_2_route.log" | tail -n 1 | sed -n 's/.*Number of violations = \([0-9]*\).*/\1/p' || true)
[ -n "$drc_log" ] || fail "no violation count in 5_2_route.log"
[ "$drc" = "$drc_log" ] || fail "5_route_drc.rpt lists $drc violations, the router's log $drc_log"

# ------------------------------------------------------------
# Timing, one corner a session, and layout checks
# ------------------------------------------------------------
# Slow takes the max RC rules and fast the min ones.
judge() {
    local corner=$1 lib=$2 rules=$3
    JUDGE_ODB=$results/6_final.odb \
    JUDGE_LIB=$lib_dir/sky130_fd_sc_hd__$lib.lib \
    JUDGE_RULES=$rules_dir/rules.openrcx.sky130A.$rules.calibre \
    JUDGE_SDC=$root/flow/constraint.sdc \
    JUDGE_OUT=$run/judge/$corner.txt \
        openroad -exit -no_init -threads 1 "$root/flow/judge.tcl" \
        > "$run/judge/$corner.log" 2>&1 \
        || { tail -n 20 "$run/judge/$corner.log" >&2; fail "the $corner judgement stopped"; }
}

judge slow ss_100C_1v40 max
judge fast ff_n40C_1v95 min

# A figure that is missing, not a number or unbounded (no path) fails.
figure() {
    local corner=$1 name=$2 value
    value=$(awk -v name="$name" '$1 == name { print $2 }' "$run/judge/$corner.txt")
    [[ $value =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] \
        || fail "no $name from the $corner judgement"
    awk -v value="$value" 'BEGIN { exit !(value > -1e6 && value < 1e6) }' \
        || fail "$name at $corner is $value"
    echo "$value"
}

worst() {
    local slow fast
    slow=$(figure slow "$1")
    fast=$(figure fast "$1")
    awk -v a="$slow" -v b="$fast" 'BEGIN { printf "%.3f", (a < b ? a : b) }'
}

setup=$(worst setup)
hold=$(worst hold)

layout=0
for name in unplaced unrouted antennas; do
    count=$(figure slow "$name")
    [[ $count =~ ^[0-9]+$ ]] || fail "$name is $count"
    layout=$((layout + count))
done
area=$(figure slow core_area)
area=$(awk -v a="$area" 'BEGIN { printf "%.1f", a }')

echo "flow: $drc routing, $layout antenna, unplaced and unrouted violations" >&2

# ------------------------------------------------------------
# Figures
# ------------------------------------------------------------
echo "violations = $((drc + layout))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "core_area_um2 = $area"
