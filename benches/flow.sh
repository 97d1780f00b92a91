#!/usr/bin/env bash
set -eu
cd "$(dirname "$0")/.."
root=$(pwd)
work=$root/build/flow
results=$work/results/sky130hd/dh_ctrl/base
reports=$work/reports/sky130hd/dh_ctrl/base
logs=$work/logs/sky130hd/dh_ctrl/base
libraries=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

fail() {
    echo "flow: $*" >&2
    exit 1
}

. benches/lib/report_values.sh

# FLOW
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work"/rcx_* "$work"/sta_*
mkdir -p "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 > "$work/flow.log" 2>&1 || { tail -20 "$work/flow.log" >&2; fail "make failed"; }

for file in "$results/6_final.v" "$results/6_final.spef" "$logs/5_2_route.json"; do
    [ -s "$file" ] || fail "missing $file"
done
[ -e "$reports/5_route_drc.rpt" ] || fail "missing $reports/5_route_drc.rpt"

# ROUTING VIOLATIONS
# The DRC report lists one entry for each violation and is empty on a clean route.
listed=$(grep -c "violation type" "$reports/5_route_drc.rpt" || true)
drc=$(one_value "DRC count" "$logs/5_2_route.json" \
    's/^\s*"detailedroute__route__drc_errors": \([0-9]\+\),\?$/\1/p')
antenna=$(sed -n 's/^\s*"detailedroute__antenna__violating__nets": \([0-9]\+\),\?$/\1/p' \
    "$logs/5_2_route.json" | tail -1)
[ -n "$antenna" ] || fail "no antenna count in $logs/5_2_route.json"
[ "$listed" -le "$drc" ] || drc=$listed

# PARASITICS AT THE WIRE CORNERS
# The flow extracts once, with the platform's only rules set ($FLOW_HOME/platforms/sky130hd/
# rcx_patterns.rules, one DensityModel; setRC.tcl likewise holds one set of layer values).
# So 6_final.spef is a nominal extraction: its rules are within 3% of the kit's nominal ones
# in wire resistance. The kit ($PDK_ROOT/sky130A/libs.tech/openlane, from open_pdks) ships
# OpenRCX rules for the minimum, nominal and maximum interconnect corners, in three variants;
# its OpenLane config.tcl takes the .calibre ones as RCX_RULES_MIN, RCX_RULES, RCX_RULES_MAX,
# and so does this bench. Against the nominal file, the minimum one has 24-26% less wire
# resistance and about 10% less capacitance to ground (median over its tables), the maximum
# one 28-36% more resistance and about 10% more capacitance to ground. The routed database
# is extracted again with each, by the commands the flow used for 6_final.spef.
rules=$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A
nets=$(grep -c '^\*D_NET' "$results/6_final.spef" || true)
[ "$nets" -gt 0 ] || fail "no nets in $results/6_final.spef"
for wires in min max; do
    spef=$work/rcx_$wires.spef
    log=$work/rcx_$wires.log
    rm -f "$spef"
    RCX_ODB=$results/6_final.odb RCX_RULES=$rules.$wires.calibre RCX_SPEF=$spef \
        openroad -no_init -no_splash -exit scripts/flow_rcx.tcl > "$log" 2>&1 \
        || { tail -20 "$log" >&2; fail "extraction failed with $wires rules"; }
    ! grep -E "^(Error|\[ERROR)" "$log" >&2 || fail "extraction errors with $wires rules"
    [ "$(grep -c '^\*D_NET' "$spef" || true)" = "$nets" ] \
        || fail "$spef does not hold the $nets nets of 6_final.spef"
done

# TIMING AT SLOW AND FAST CORNERS
# Each Liberty corner is timed with both wire corners, since the metal stack varies apart
# from the transistors, and with slews and the clock tree in play neither bound need be the
# worse one for every path. The least slack of the four runs is the figure.
setups=""
holds=""
: > "$work/sta_corners.txt"
for corner in ss_100C_1v60 ff_n40C_1v95; do
    for wires in min max; do
        log=$work/sta_${corner}_rcx_$wires.log
        FLOW_RESULTS=$results FLOW_SDC=$root/flow/constraint.sdc \
            STA_LIBERTY=$libraries/sky130_fd_sc_hd__$corner.lib STA_SPEF=$work/rcx_$wires.spef \
            sta -no_init -no_splash -exit scripts/flow_sta.tcl > "$log" 2>&1 \
            || { tail -20 "$log" >&2; fail "sta failed at $corner with $wires wires"; }
        ! grep -E "^(Error|\[ERROR)" "$log" >&2 || fail "sta errors at $corner with $wires wires"
        setup=$(one_value "setup slack" "$log" 's/^setup_slack_ns = \(-\?[0-9]\+\.[0-9]\+\)$/\1/p')
        hold=$(one_value "hold slack" "$log" 's/^hold_slack_ns = \(-\?[0-9]\+\.[0-9]\+\)$/\1/p')
        echo "$corner rcx_$wires setup_slack_ns $setup hold_slack_ns $hold" >> "$work/sta_corners.txt"
        setups="$setups $setup"
        holds="$holds $hold"
    done
done

echo "drc = $drc"
echo "antenna_nets = $antenna"
echo "violations = $((drc + antenna))"
echo "setup_slack_ns = $(printf '%s\n' $setups | sort -g | head -1)"
echo "hold_slack_ns = $(printf '%s\n' $holds | sort -g | head -1)"
