#!/bin/bash
# freq_counter through OpenROAD-flow-scripts on sky130hd; prints the flow's figures
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
orfs=$work/orfs
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

fail() {
    echo "flow: $*" >&2
    exit 1
}

# flow, from a clean folder
rm -rf "$orfs"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" \
        NUM_CORES=2 >"$work/orfs.log" 2>&1; then
    tail -n 40 "$work/orfs.log" >&2
    fail "OpenROAD-flow-scripts failed, see $work/orfs.log"
fi

results=$orfs/results/sky130hd/freq_counter/base
logs=$orfs/logs/sky130hd/freq_counter/base
for file in "$results/6_final.v" "$results/6_final.spef" "$logs/5_2_route.json"; do
    [ -s "$file" ] || fail "missing $file"
done

# detailed router violations
violations=$(python3 -c '
import json, sys
print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])
' "$logs/5_2_route.json") || fail "no violation count in 5_2_route.json"
[[ $violations =~ ^[0-9]+$ ]] || fail "violation count '$violations' is not a number"
echo "violations = $violations"

# slack at each corner
# The flow's metrics give one worst slack over both corners, so we time the
# routed netlist again with one corner's Liberty at a time. Both corners take
# the flow's single RCX extraction, and the derates come from the SDC. The
# worst setup and hold slack include recovery and removal on the resets.
for corner in slow fast; do
    case $corner in
        slow) lib=$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
        fast) lib=$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    script=$work/sta_$corner.tcl
    cat >"$script" <<EOF
read_liberty $lib
read_verilog $results/6_final.v
link_design freq_counter
read_sdc $root/flow/freq_counter.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
report_checks -path_delay min_max -format full_clock_expanded
puts "setup_slack = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack = [sta::format_time [sta::worst_slack_cmd min] 4]"
EOF
    sta -no_init -no_splash -exit "$script" >"$work/sta_$corner.log" 2>&1 \
        || fail "OpenSTA failed at $corner, see $work/sta_$corner.log"

    setup=$(sed -n 's/^setup_slack = //p' "$work/sta_$corner.log")
    hold=$(sed -n 's/^hold_slack = //p' "$work/sta_$corner.log")
    number='^-?[0-9]+\.[0-9]+$'
    [[ $setup =~ $number && $hold =~ $number ]] \
        || fail "no setup or hold slack at $corner (setup '$setup', hold '$hold')"
    worst=$(python3 -c 'import sys; print(min(float(sys.argv[1]), float(sys.argv[2])))' "$setup" "$hold")
    echo "slack_${corner}_ns = $worst"
done
