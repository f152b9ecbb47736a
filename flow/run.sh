#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh    SAR logic through the stock flow, timing and routing figures
# ---------------------------------------------------------------------------

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

library=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
slow_lib=$library/sky130_fd_sc_hd__ss_n40C_1v60.lib
fast_lib=$library/sky130_fd_sc_hd__ff_n40C_1v95.lib
for file in "$FLOW_HOME/Makefile" "$slow_lib" "$fast_lib"; do
    [[ -f $file ]] || { echo "missing $file" >&2; exit 1; }
done

# ---------------------------------------------------------------------------
# Stock flow
# ---------------------------------------------------------------------------

mkdir -p "$work"
work=$(cd "$work" && pwd)
cd "$work"
rm -rf logs objects reports results flow.log timing.tcl timing.log

# yosys-abc hangs where TMPDIR is long and TERM is unset or dumb.
export TMPDIR=/tmp

# Under `make signoff` the outer make's -j2 and output sync reach the flow
# through MAKEFLAGS, and the flow's targets then race (no rule to make
# 2_1_floorplan.sdc). The flow runs on its own.
unset MAKEFLAGS MFLAGS MAKELEVEL

if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" finish > flow.log 2>&1; then
    tail -n 40 flow.log >&2
    echo "flow failed, log in $work/flow.log" >&2
    exit 1
fi

results=$work/results/sky130hd/sar_logic/base
route_metrics=$work/logs/sky130hd/sar_logic/base/5_2_route.json
for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.gds" "$route_metrics"; do
    [[ -s $file ]] || { echo "missing $file" >&2; exit 1; }
done

# ---------------------------------------------------------------------------
# Timing at both corners
# ---------------------------------------------------------------------------

cat > timing.tcl <<EOF
read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $slow_lib
read_liberty -corner fast $fast_lib
read_sdc $root/flow/constraint.sdc
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
set_propagated_clock [all_clocks]

# Set the figures' derate here too, whatever the SDC holds.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

check_setup -verbose
foreach corner {slow fast} {
    puts [format "%s setup %.3f hold %.3f" \$corner \
        [worst_slack -max -corner \$corner] [worst_slack -min -corner \$corner]]
    report_checks -path_delay min_max -corner \$corner -format full_clock_expanded
}

foreach {name type} {setup_slack_ns max hold_slack_ns min} {
    set slack [worst_slack -\$type]
    if {![string is double -strict \$slack] || abs(\$slack) > 1e3} {
        error "no \$type path timed: \$slack"
    }
    puts [format "figure %s = %.4f" \$name \$slack]
}
EOF

openroad -no_splash -exit timing.tcl > timing.log 2>&1 || {
    tail -n 20 timing.log >&2
    echo "timing failed, log in $work/timing.log" >&2
    exit 1
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

setup=$(sed -n 's/^figure setup_slack_ns = //p' timing.log)
hold=$(sed -n 's/^figure hold_slack_ns = //p' timing.log)
violations=$(python3 -c '
import json, sys
print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))
' "$route_metrics")

for value in "$setup" "$hold" "$violations"; do
    [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || { echo "figure not read: '$value'" >&2; exit 1; }
done

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
