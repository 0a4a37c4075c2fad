#!/bin/bash
# Phase generator flow and routed timing

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
config=$root/flow/config.mk
sta=$work/sta
log=$work/flow.log

say() { echo "flow: $*" >&2; }
fail() { say "$*"; exit 1; }

# Check the tools and the kit
for tool in make yosys openroad klayout python3; do
    command -v "$tool" > /dev/null || fail "$tool is not installed"
done
[ -f "${FLOW_HOME:-}/Makefile" ] || fail "FLOW_HOME does not point at the flow"
[ -d "${PDK_ROOT:-}/sky130A" ] || fail "PDK_ROOT does not hold sky130A"

orfs=(make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$config" WORK_HOME="$work")

# Read a flow variable as make sees it
setting() {
    local value
    value=$("${orfs[@]}" -s "print-$1" | sed -n "s/^$1: //p")
    [ -n "$value" ] || fail "the flow has no value for $1"
    echo "$value"
}

# Clear the last run
mkdir -p "$work"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/drc" "$sta" "$log"
mkdir -p "$sta"

# Run the stock flow stage by stage
for stage in synth floorplan place cts route finish; do
    say "$stage"
    if ! "${orfs[@]}" "$stage" >> "$log" 2>&1; then
        tail -n 30 "$log" >&2
        fail "$stage failed, see $log"
    fi
done

# Find the flow's results
results=$(setting RESULTS_DIR)
reports=$(setting REPORTS_DIR)
logs=$(setting LOG_DIR)
odb=$results/6_final.odb
[ -s "$odb" ] || fail "$odb was not written"

# Check the final GDS with the platform's KLayout deck
# The deck asks for four threads, so a copy with two is run instead of the flow's drc target.
say "KLayout DRC"
stock_deck=$(setting KLAYOUT_DRC_FILE)
deck=$work/drc/$(basename "$stock_deck")
mkdir -p "$work/drc"
sed 's/^threads([0-9]*)/threads(2)/' "$stock_deck" > "$deck"
grep -q '^threads(2)$' "$deck" || fail "could not set the thread count in $deck"
if ! klayout -b -rd in_gds="$results/6_final.gds" -rd report_file="$work/drc/6_drc.lyrdb" \
    -r "$deck" > "$work/drc/klayout.log" 2>&1; then
    tail -n 20 "$work/drc/klayout.log" >&2
    fail "KLayout DRC failed, see $work/drc/klayout.log"
fi

# Time each corner in a session of its own
corners=$(setting CORNERS)
sdc=$(setting SDC_FILE)
timing_reports=()
for corner in $corners; do
    upper=${corner^^}
    liberty=$(setting "${upper}_LIB_FILES")
    rules=$(setting "${upper}_RCX_RULES")
    say "timing at $corner"
    if ! STA_ODB=$odb STA_SDC=$sdc STA_CORNER=$corner STA_LIBERTY=$liberty STA_RULES=$rules \
        STA_SPEF=$sta/$corner.spef STA_REPORT=$sta/$corner.rpt \
        openroad -no_init -exit -threads 1 "$root/flow/sta.tcl" > "$sta/$corner.log" 2>&1; then
        tail -n 20 "$sta/$corner.log" >&2
        fail "timing at $corner failed, see $sta/$corner.log"
    fi
    timing_reports+=("$sta/$corner.rpt")
done

# Count antennas and unrouted nets on the final layout
say "antenna and unrouted net check"
if ! CHECK_ODB=$odb CHECK_REPORT=$sta/route_check.rpt CHECK_ANTENNA_REPORT=$sta/antenna.rpt \
    openroad -no_init -exit -threads 1 "$root/flow/route_check.tcl" > "$sta/route_check.log" 2>&1; then
    tail -n 20 "$sta/route_check.log" >&2
    fail "the route check failed, see $sta/route_check.log"
fi

# Check the final GDS with Magic's full deck as well, which holds front-end rules that the
# platform's KLayout deck leaves off
say "Magic DRC"
command -v magic > /dev/null || fail "magic is not installed"
rm -f "$work/drc/magic_drc.rpt"
if ! MAGIC_GDS=$results/6_final.gds MAGIC_REPORT=$work/drc/magic_drc.rpt \
    magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" \
    "$root/flow/magic_drc.tcl" < /dev/null > "$work/drc/magic.log" 2>&1; then
    tail -n 20 "$work/drc/magic.log" >&2
    fail "Magic DRC failed, see $work/drc/magic.log"
fi
grep '^magic_drc:' "$work/drc/magic.log" >&2 || true

# Print the figures
python3 "$root/flow/flow_report.py" --timing "${timing_reports[@]}" \
    --drc "$reports/5_route_drc.rpt" --route-metrics "$logs/5_2_route.json" \
    --layout-drc "$work/drc/6_drc.lyrdb" --layout "$sta/route_check.rpt" \
    --magic-drc "$work/drc/magic_drc.rpt"
