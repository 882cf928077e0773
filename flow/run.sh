#!/bin/sh
set -eu
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must name the stock flow folder}"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"

# A calling make's flags (-j, variables) would reach the stock flow, so they are dropped.
unset MAKEFLAGS MFLAGS MAKELEVEL

build=build/flow

fail() {
    echo "flow: $*" >&2
    exit 1
}

stock_flow() {
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/config.mk "$@"
}

flow_variable() {
    value=$(stock_flow -s "print-$1" | sed -n "s/^$1: //p")
    [ -n "$value" ] || fail "the stock flow does not set $1"
    echo "$value"
}

# The stock flow writes its metrics one key a line, and the last entry of a key is its final value.
metric() {
    [ -s "$1" ] || fail "$1 is missing"
    value=$(sed -n "s/^[[:space:]]*\"$2\": *\([^,]*\),*$/\1/p" "$1" | tail -n 1)
    count "$value" "$2 in $1"
}

count() {
    case $1 in
        '' | *[!0-9]*) fail "no count for $2 (read '$1')" ;;
    esac
    echo "$1"
}

# Worst slack in an OpenSTA report, in ns. A report with no timed path is a failure.
worst_slack() {
    [ -f "$1" ] || fail "$1 is missing"
    awk -v report="$1" '
        / slack \((MET|VIOLATED)\)$/ {
            if ($1 !~ /^-?[0-9]+(\.[0-9]+)?$/) { print "flow: unreadable slack in " report ": " $0 > "/dev/stderr"; bad = 1; exit }
            paths++
            if (paths == 1 || $1 + 0 < worst) worst = $1 + 0
        }
        END {
            if (bad) exit 2
            if (paths == 0) { print "flow: no timed path in " report > "/dev/stderr"; exit 2 }
            printf "%.4f\n", worst
        }' "$1" || exit 1
}

lower() {
    awk -v first="$1" -v second="$2" 'BEGIN { printf "%.4f\n", (second + 0 < first + 0) ? second : first }'
}

# STOCK FLOW
rm -rf "$build"
mkdir -p "$build/timing"
results=$(flow_variable RESULTS_DIR)
reports=$(flow_variable REPORTS_DIR)
logs=$(flow_variable LOG_DIR)

# make lvs is left out, because the stock flow's KLayout LVS fails as installed.
if ! stock_flow finish drc > "$build/flow.log" 2>&1; then
    tail -n 30 "$build/flow.log" >&2
    fail "the stock flow failed, see $build/flow.log"
fi

# TIMING AT SLOW AND FAST
for corner in slow fast; do
    case $corner in
        slow) liberty=$(flow_variable SLOW_LIB_FILES) ;;
        fast) liberty=$(flow_variable FAST_LIB_FILES) ;;
    esac
    if ! TIMING_LIBERTY="$liberty" TIMING_RESULTS="$results" TIMING_SDC=flow/vfc_counter.sdc \
        TIMING_REPORT="$build/timing/$corner" \
        openroad -no_init -no_splash -exit -threads 2 flow/timing.tcl > "$build/timing/$corner.log" 2>&1; then
        tail -n 30 "$build/timing/$corner.log" >&2
        fail "timing at $corner failed, see $build/timing/$corner.log"
    fi
done

setup_slow=$(worst_slack "$build/timing/slow.max")
setup_fast=$(worst_slack "$build/timing/fast.max")
hold_slow=$(worst_slack "$build/timing/slow.min")
hold_fast=$(worst_slack "$build/timing/fast.min")
setup=$(lower "$setup_slow" "$setup_fast")
hold=$(lower "$hold_slow" "$hold_fast")

# VIOLATIONS
[ -f "$reports/5_route_drc.rpt" ] || fail "$reports/5_route_drc.rpt is missing"
routing=$(metric "$logs/5_2_route.json" detailedroute__route__drc_errors)
antenna=$(metric "$logs/5_2_route.json" detailedroute__antenna__violating__nets)
[ -s "$reports/6_drc.lyrdb" ] || fail "$reports/6_drc.lyrdb is missing"
[ -s "$reports/6_drc_count.rpt" ] || fail "$reports/6_drc_count.rpt is missing"
layout=$(count "$(tr -d '[:space:]' < "$reports/6_drc_count.rpt")" "KLayout DRC")

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $((routing + antenna + layout))"
