#!/usr/bin/env bash
# ============================================================================
# run.sh  Place and route the pulse generator and print its figures
# ============================================================================
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
run=${SIGNOFF_DIR:-$root/build/flow}

fail() {
  echo "run.sh: $*" >&2
  exit 1
}

# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------
# Make would reuse the results of an earlier run, so they are removed first.
mkdir -p "$run"
run=$(cd "$run" && pwd)
rm -rf "$run/orfs" "$run/flow.log" "$run/sta.log" "$run/time.txt"

orfs=$run/orfs
reports=$orfs/reports/ihp-sg13g2/pulsegen/base
logs=$orfs/logs/ihp-sg13g2/pulsegen/base
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$orfs" NUM_CORES=2)

# ----------------------------------------------------------------------------
# Stock flow to the final layout
# ----------------------------------------------------------------------------
# OpenROAD leaves scratch files in its working folder, so make runs in the
# run folder.
cd "$run"
/usr/bin/time -f "flow %e s wall, %U s user, %S s system" -a -o time.txt \
  "${flow[@]}" finish > flow.log 2>&1 \
  || { tail -n 20 flow.log >&2; fail "flow failed, see $run/flow.log"; }

# ----------------------------------------------------------------------------
# Corner timing
# ----------------------------------------------------------------------------
/usr/bin/time -f "sta %e s wall, %U s user, %S s system" -a -o time.txt \
  "${flow[@]}" run RUN_SCRIPT="$root/flow/sta.tcl" RUN_LOG_NAME_STEM=7_sta > sta.log 2>&1 \
  || { tail -n 20 sta.log >&2; fail "timing failed, see $run/sta.log"; }

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
slack() {
  awk -v corner="$1" -v check="$2" '
    $1 == corner && $2 == check && $3 ~ /^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$/ && $3 > -100 && $3 < 100 {
      print $3; found++
    }
    END { exit found != 1 }' "$reports/sta/slack.txt" \
    || fail "no $2 slack at the $1 corner in $reports/sta/slack.txt"
}
worst() {
  awk -v a="$1" -v b="$2" 'BEGIN { printf "%.4f", (a < b ? a : b) }'
}
slow_setup=$(slack slow setup)
fast_setup=$(slack fast setup)
slow_hold=$(slack slow hold)
fast_hold=$(slack fast hold)
setup=$(worst "$slow_setup" "$fast_setup")
hold=$(worst "$slow_hold" "$fast_hold")

# The router's metric and its marker file must agree.
[[ -f $reports/5_route_drc.rpt ]] || fail "no $reports/5_route_drc.rpt"
markers=$(grep -c "^violation type" "$reports/5_route_drc.rpt" || true)
drc=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
  "$logs/5_2_route.json") || fail "no DRC count in $logs/5_2_route.json"
[[ $drc =~ ^[0-9]+$ && $drc == "$markers" ]] \
  || fail "DRC count $drc in $logs/5_2_route.json, $markers markers in $reports/5_route_drc.rpt"

cat time.txt >&2
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "drc_violations = $drc"
