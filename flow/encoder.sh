#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
run=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$run"
work=$(cd "$run" && pwd)/orfs
rules=$PDK_ROOT/sky130A/libs.tech/openlane
export NUM_CORES=${NUM_CORES:-$(nproc)}

orfs() {
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$@"
}

fail() {
    echo "encoder flow: $*" >&2
    exit 1
}

# stock flow
rm -rf "$work"
mkdir -p "$work"
cd "$work"
start=$SECONDS
if ! orfs > flow.log 2>&1; then
    tail -n 40 flow.log >&2
    fail "the flow failed, see $work/flow.log"
fi
flow_seconds=$((SECONDS - start))

declare -A setting
while read -r name value; do
    setting[${name%:}]=$value
done < <(orfs print-ENCODER_SDC print-SLOW_LIB_FILES print-FAST_LIB_FILES print-LIB_FILES print-RESULTS_DIR print-REPORTS_DIR print-LOG_DIR | grep -E '^[A-Z_]+: ')
results=${setting[RESULTS_DIR]}

# one number after a label, or nothing
pick() {
    awk -v label="$1" -v field="$2" '$0 ~ label && $field ~ /^-?[0-9.]+(e[-+]?[0-9]+)?$/ { value = $field } END { if (value != "") print value }' "$3"
}

need() {
    [[ -n $2 ]] || fail "no $1 in the reports"
    echo "$2"
}

# timing, one corner a session as sign-off loads them
session() {
    ENCODER_SDC=${setting[ENCODER_SDC]} FIGURE_LIB=$2 FIGURE_RULES=$rules/rules.openrcx.sky130A.$3.calibre FIGURE_ODB=$results/6_final.odb \
        FIGURE_SPEF=$work/figures_$1.spef openroad -no_init -exit "$root/flow/figures.tcl" > "figures_$1.log" 2>&1 \
        || fail "the $1 timing session failed, see $work/figures_$1.log"
}
session slow "${setting[SLOW_LIB_FILES]}" max
session fast "${setting[FAST_LIB_FILES]}" min
FIGURE_LAYOUT=1 session typical "${setting[LIB_FILES]}" nom

declare -A figure
for corner in slow fast; do
    figure[setup_$corner]=$(need "setup slack at $corner" "$(pick '^worst slack max' 4 "figures_$corner.log")")
    figure[hold_$corner]=$(need "hold slack at $corner" "$(pick '^worst slack min' 4 "figures_$corner.log")")
    figure[electrical_$corner]=$(need "electrical checks at $corner" "$(pick '^figure electrical' 3 "figures_$corner.log")")
done
for name in antenna unrouted cells area_um2 die_area_um2 power_w; do
    figure[$name]=$(need "$name" "$(pick "^figure $name " 3 figures_typical.log)")
done

# router DRC, from its metrics and its report
drc_metric=$(grep -o '"detailedroute__route__drc_errors": *[0-9]*' "${setting[LOG_DIR]}/5_2_route.json" | grep -o '[0-9]*$' || true)
drc_metric=$(need "router DRC count" "$drc_metric")
drc_report=${setting[REPORTS_DIR]}/5_route_drc.rpt
[[ -f $drc_report ]] || fail "no router DRC report"
drc_listed=$(grep -c 'violation type:' "$drc_report" || true)
drc=$((drc_metric > drc_listed ? drc_metric : drc_listed))

# derate as the flow carried it to the end
derate=$(awk '/^set_timing_derate/ {
        for (i = 1; i <= NF; i++) if ($i ~ /^[0-9.]+$/) { d = ($i > 1 ? $i - 1 : 1 - $i) * 100; if (worst == "" || d < worst) worst = d }
    } END { if (worst != "") printf "%.3g\n", worst }' "$results/6_final.sdc")
derate=$(need "timing derate in 6_final.sdc" "$derate")
period=$(need "clock period" "$(pick '^create_clock' 5 "$results/6_final.sdc")")

# figures
awk -v period="$period" -v derate="$derate" -v drc="$drc" \
    -v antenna="${figure[antenna]}" -v unrouted="${figure[unrouted]}" \
    -v setup_slow="${figure[setup_slow]}" -v setup_fast="${figure[setup_fast]}" \
    -v hold_slow="${figure[hold_slow]}" -v hold_fast="${figure[hold_fast]}" \
    -v electrical_slow="${figure[electrical_slow]}" -v electrical_fast="${figure[electrical_fast]}" \
    -v cells="${figure[cells]}" -v area="${figure[area_um2]}" -v die="${figure[die_area_um2]}" \
    -v power="${figure[power_w]}" -v seconds="$flow_seconds" -v cores="$NUM_CORES" 'BEGIN {
    slack = setup_slow
    if (setup_fast < slack) slack = setup_fast
    if (hold_slow < slack) slack = hold_slow
    if (hold_fast < slack) slack = hold_fast
    printf "period_ns = %g\n", period
    printf "derate_pct = %g\n", derate
    printf "slack_ns = %g\n", slack
    printf "violations = %d\n", drc + antenna + unrouted
    printf "setup_slack_slow_ns = %g\n", setup_slow
    printf "hold_slack_slow_ns = %g\n", hold_slow
    printf "setup_slack_fast_ns = %g\n", setup_fast
    printf "hold_slack_fast_ns = %g\n", hold_fast
    printf "drc_violations = %d\n", drc
    printf "antenna_violations = %d\n", antenna
    printf "unrouted_nets = %d\n", unrouted
    printf "electrical_violations = %d\n", electrical_slow + electrical_fast
    printf "cells = %d\n", cells
    printf "area_um2 = %.1f\n", area
    printf "die_area_um2 = %.1f\n", die
    printf "power_mw = %.3f\n", power * 1e3
    printf "flow_s = %d\n", seconds
    printf "flow_cores = %d\n", cores
}'
