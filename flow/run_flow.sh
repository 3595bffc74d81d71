#!/usr/bin/env bash
# Wake sequencer flow and corner timing

set -euo pipefail
: "${FLOW_HOME:?FLOW_HOME is not set}"

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/wake_sequencer/base
reports=$work/reports/ihp-sg13g2/wake_sequencer/base
logs=$work/logs/ihp-sg13g2/wake_sequencer/base
liberty=$FLOW_HOME/platforms/ihp-sg13g2/lib
declare -A corners=([slow]=sg13g2_stdcell_slow_1p08V_125C.lib [fast]=sg13g2_stdcell_fast_1p32V_m40C.lib)

fail() {
    echo "flow: $*" >&2
    exit 1
}

# Start afresh when an input changed
# The stock Makefile doesn't track the config or the SDC, so a stamp of every input decides.
inputs=(flow/config.mk flow/wake_sequencer.sdc flow/make_tracks.tcl flow/fastroute.tcl
        flow/post_cts.tcl rtl/wake_sequencer.sv)
stamp=$(cd "$root" && sha1sum "${inputs[@]}")
mkdir -p "$work"
if [[ ! -f $work/inputs.sha1 || $(cat "$work/inputs.sha1") != "$stamp" ]]; then
    echo "flow: inputs changed, starting afresh"
    rm -rf "$work"/{logs,objects,reports,results} "$work/inputs.sha1"
fi

# Run the stock flow
echo "flow: stock flow in build/flow, log in build/flow/flow.log"
start=$SECONDS
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=2 > flow.log 2>&1); then
    tail -n 20 "$work/flow.log" >&2
    fail "stock flow failed"
fi
echo "$stamp" > "$work/inputs.sha1"
echo "flow: layout done in $((SECONDS - start)) s"

# Count route violations
report=$reports/5_route_drc.rpt
metrics=$logs/5_2_route.json
[[ -f $report ]] || fail "no route report $report"
violations=$(grep -c 'violation type' "$report" || true)
recorded=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
    "$metrics") || fail "no route violation count in $metrics"
[[ $violations == "$recorded" ]] || fail "route report lists $violations violations, the router $recorded"

# Time each corner
timing=()
for corner in slow fast; do
    echo "flow: timing the $corner corner"
    log=$work/timing_$corner.log
    if ! RESULTS_DIR=$results CORNER=$corner CORNER_LIBERTY=$liberty/${corners[$corner]} \
            SEQUENCER_SDC=$root/flow/wake_sequencer.sdc \
            openroad -no_splash -no_init -exit "$root/flow/time_corner.tcl" > "$log" 2>&1; then
        cat "$log" >&2
        fail "timing failed at the $corner corner"
    fi
    for name in setup hold; do
        line=$(grep -E "^${name}_slack_${corner}_ns = -?[0-9]+\.[0-9]+$" "$log") \
            || fail "no $name slack in $log"
        timing+=("$line")
    done
done

# Report figures
echo "route_violations = $violations"
printf '%s\n' "${timing[@]}"
