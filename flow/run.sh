#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
# yosys-abc hangs under a long TMPDIR
export TMPDIR=/tmp

work=$root/build/flow
results=$work/results/ihp-sg13g2/sinc3/base
reports=$work/reports/ihp-sg13g2/sinc3/base
kit_lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# a fresh work folder, so no report of an earlier run can be read
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# RTL to routed layout
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=2 > flow.log 2>&1; then
    tail -n 40 flow.log >&2
    echo "flow failed, log in $work/flow.log" >&2
    exit 1
fi

# detailed router's final DRC report, empty when clean
# the count must agree with the router's last count in its log, so a report
# in a form that is not parsed cannot pass as clean
drc=$reports/5_route_drc.rpt
route_log=$work/logs/ihp-sg13g2/sinc3/base/5_2_route.log
[ -f "$drc" ] || { echo "missing $drc" >&2; exit 1; }
grep -q "Complete detail routing" "$route_log" \
    || { echo "detailed routing did not complete" >&2; exit 1; }
route_violations=$(grep -c "^violation type" "$drc" || true)
logged=$(grep -o "Number of violations = [0-9]*" "$route_log" | tail -n 1 | grep -o "[0-9]*$" || true)
if [ -z "$route_violations" ] || [ "$route_violations" != "$logged" ]; then
    echo "DRC report gives '$route_violations' violations, router log '$logged'" >&2
    exit 1
fi

# final timing, one corner per session, against the kit's Liberty
for corner in slow fast; do
    case $corner in
        slow) lib=$kit_lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=$kit_lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    [ -f "$lib" ] || { echo "missing $lib" >&2; exit 1; }
    rm -f "timing_$corner.txt"
    TIMING_LIBS=$lib RESULTS_DIR=$results TIMING_OUT=$work/timing_$corner.txt \
        openroad -no_init -no_splash -exit "$root/flow/timing.tcl" > "timing_$corner.log" 2>&1 \
        || { tail -n 20 "timing_$corner.log" >&2; exit 1; }
    for key in setup hold period derate; do
        grep -Eq "^$key -?[0-9]+(\.[0-9]+)?$" "timing_$corner.txt" \
            || { echo "no $key figure for $corner" >&2; exit 1; }
    done
    sed "s/^/$corner /" "timing_$corner.txt"
done > timing.txt

# worst over both corners
awk -v violations="$route_violations" '
    $2 == "setup" && (setup == "" || $3 < setup) { setup = $3 }
    $2 == "hold" && (hold == "" || $3 < hold) { hold = $3 }
    $2 == "period" && (period == "" || $3 > period) { period = $3 }
    $2 == "derate" && (derate == "" || $3 < derate) { derate = $3 }
    END {
        if (setup == "" || hold == "" || period == "" || derate == "" || violations == "")
            exit 1
        printf "setup_slack_ns = %.3f\n", setup
        printf "hold_slack_ns = %.3f\n", hold
        printf "route_violations = %d\n", violations
        printf "derate_pct = %g\n", derate
        printf "period_ns = %.2f\n", period
    }' timing.txt
