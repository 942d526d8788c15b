#!/bin/sh
# Sequencer through the stock flow, timed at the kit's slow and fast corners
set -eu

root=$(pwd)
mkdir -p "${SIGNOFF_DIR:-$root/build/flow}"
work=$(cd "${SIGNOFF_DIR:-$root/build/flow}" && pwd)/orfs
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/sram_seq/base
reports=$work/reports/ihp-sg13g2/sram_seq/base
logs=$work/logs/ihp-sg13g2/sram_seq/base

# Yosys's abc hangs under a long TMPDIR when TERM is unset.
export TMPDIR=/tmp

fail() {
    echo "flow: $*" >&2
    exit 1
}

# routed and finished layout
rm -rf "$work"
mkdir -p "$work"
make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="$(nproc)" OR_SEED=11 finish > "$work/flow.log" 2>&1 ||
    { tail -n 40 "$work/flow.log" >&2; fail "the flow failed, see $work/flow.log"; }
for file in 6_final.odb 6_final.spef 6_final.gds; do
    [ -s "$results/$file" ] || fail "missing $results/$file"
done

# The router writes its DRC report even when it is clean, so an absent one is a failure. Its count
# must agree with the router's last line in the log, so that a changed report format can't read as zero.
[ -f "$reports/5_route_drc.rpt" ] || fail "missing $reports/5_route_drc.rpt"
drc=$(grep -c "^violation type:" "$reports/5_route_drc.rpt" || true)
routed=$(sed -n 's/.*DRT-0199.*Number of violations = \([0-9]*\).*/\1/p' "$logs/5_2_route.log" | tail -n 1)
[ -n "$routed" ] || fail "no violation count in $logs/5_2_route.log"
[ "$routed" -eq "$drc" ] || fail "router log gives $routed violations, its report $drc"

# one openroad session for each corner
for corner in slow fast; do
    case $corner in
        slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    FLOW_RESULTS=$results FLOW_LIBERTY=$liberty FLOW_SDC=$root/flow/constraint.sdc \
        openroad -no_init -no_splash -exit "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1 ||
        fail "timing at $corner failed, see $work/sta_$corner.log"
done

figure() {
    value=$(awk -v name="$2" '$1 == "figure" && $2 == name { print $3 }' "$work/sta_$1.log")
    echo "$value" | grep -Eq '^-?[0-9]+(\.[0-9]+)?$' || fail "no $2 figure in $work/sta_$1.log"
    echo "$value"
}

# Violations are the router's DRC report, the antenna check of the final layout, and the max slew,
# capacitance and fanout reports, summed over both corners.
violations=$drc
antenna=$(figure slow antenna)
violations=$((violations + antenna))
for corner in slow fast; do
    for kind in slew capacitance fanout; do
        count=$(figure $corner $kind)
        violations=$((violations + count))
    done
done

slow_setup=$(figure slow setup)
fast_setup=$(figure fast setup)
slow_hold=$(figure slow hold)
fast_hold=$(figure fast hold)
echo "setup_slack_ns = $(printf '%s\n' "$slow_setup" "$fast_setup" | sort -g | head -n 1)"
echo "hold_slack_ns = $(printf '%s\n' "$slow_hold" "$fast_hold" | sort -g | head -n 1)"
echo "violations = $violations"
