#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export TMPDIR=${TMPDIR:-/tmp}
threads=${FLOW_THREADS:-2}

# Variables given to an outer make would otherwise reach the ORFS Makefile.
unset MAKEFLAGS MFLAGS MAKELEVEL

work=$root/build/flow
results=$work/results/sky130hd/ut_ctrl/base
reports=$work/reports/sky130hd/ut_ctrl/base
logs=$work/logs/sky130hd/ut_ctrl/base
kit_lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

fail() {
    echo "flow: $*" >&2
    exit 1
}

for tool in make yosys openroad klayout python3; do
    command -v "$tool" >/dev/null || fail "$tool not found"
done
[ -f "$FLOW_HOME/Makefile" ] || fail "no ORFS Makefile under $FLOW_HOME"
[ -f /opt/signoff/sdc.tcl ] || fail "the SDC needs /opt/signoff/sdc.tcl"

rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)

# STOCK FLOW
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" --no-print-directory \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$threads" \
        finish > "$work/flow.log" 2>&1); then
    tail -n 30 "$work/flow.log" >&2
    fail "the ORFS run failed (build/flow/flow.log)"
fi
[ -s "$results/6_final.odb" ] || fail "no routed database"

# TIMING AT EACH CORNER
declare -A figures
for corner in slow fast; do
    case $corner in
        slow) liberty=$kit_lib/sky130_fd_sc_hd__ss_100C_1v60.lib; rc=1.11 ;;
        fast) liberty=$kit_lib/sky130_fd_sc_hd__ff_n40C_1v95.lib; rc=0.89 ;;
    esac
    log=$work/figures_$corner.log
    mkdir -p "$reports/$corner"
    if ! UT_LIBERTY=$liberty UT_RC_FACTOR=$rc UT_RESULTS=$results UT_REPORTS=$reports/$corner \
            UT_SPEF=$results/6_final_$corner.spef UT_SDC_FILE=$root/flow/constraint.sdc \
            UT_RCX_RULES=$FLOW_HOME/platforms/sky130hd/rcx_patterns.rules \
            openroad -no_init -no_splash -threads "$threads" -exit flow/figures.tcl > "$log" 2>&1; then
        tail -n 20 "$log" >&2
        fail "timing at the $corner corner failed (build/flow/figures_$corner.log)"
    fi
    for name in setup_slack_ns hold_slack_ns antenna_nets unrouted_nets; do
        value=$(awk -v name="$name" '$1 == "figure" && $2 == name { print $3 }' "$log")
        [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "no $name in build/flow/figures_$corner.log"
        figures[$corner,$name]=$value
    done
done

# ROUTING DRC
# The router's own count, and the entries of its report as a cross-check.
[ -f "$reports/5_route_drc.rpt" ] || fail "no routing DRC report"
listed=$(grep -c '^ *violation type' "$reports/5_route_drc.rpt" || true)
counted=$(python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' \
    "$logs/5_2_route.json") || fail "no DRC count in the routing metrics"
drc=$(( listed > counted ? listed : counted ))

# FIGURES
# violations is the sum of the DRC violations left by the detailed router, the nets with
# antenna violations and the unrouted signal nets. The last two are the larger of the two
# corners' counts, and each slack is the worse of the two corners.
worst() {
    awk -v a="$1" -v b="$2" -v side="$3" 'BEGIN { print (side == "min" ? (a < b ? a : b) : (a > b ? a : b)) }'
}
antenna=$(worst "${figures[slow,antenna_nets]}" "${figures[fast,antenna_nets]}" max)
unrouted=$(worst "${figures[slow,unrouted_nets]}" "${figures[fast,unrouted_nets]}" max)

for corner in slow fast; do
    echo "$corner: setup slack ${figures[$corner,setup_slack_ns]} ns, hold slack ${figures[$corner,hold_slack_ns]} ns"
done
echo "routing: $drc DRC, $antenna antenna, $unrouted unrouted nets; $(( $(date +%s) - start )) s"

echo "violations = $(( drc + antenna + unrouted ))"
echo "setup_slack_ns = $(worst "${figures[slow,setup_slack_ns]}" "${figures[fast,setup_slack_ns]}" min)"
echo "hold_slack_ns = $(worst "${figures[slow,hold_slack_ns]}" "${figures[fast,hold_slack_ns]}" min)"
