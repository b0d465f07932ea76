#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh  self-test through the stock ORFS flow, then slack
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
# The self-test's own clock, no shorter than the macro's minimum cycle at ss
export PERIOD_NS=${PERIOD_NS:-5.0}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}

work=$root/build/flow
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/selftest/base
threads=1

# ----------------------------------------------------------------------------
# Stock flow, synthesis to final report
# ----------------------------------------------------------------------------
rm -rf "$work"
mkdir -p "$work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
     WORK_HOME="$work" NUM_CORES=$threads finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "run.sh: the flow failed, see $work/flow.log" >&2
  exit 1
fi

# ----------------------------------------------------------------------------
# Slack, one corner loaded at a time
# ----------------------------------------------------------------------------
# RC is 11% above nominal at the slow corner and 11% below at the fast one
for corner in slow:1.11 fast:0.89; do
  name=${corner%%:*}
  case $name in
    slow) libs=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) libs=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  RESULTS=$results CORNER=$name LIBS=$libs SDC=$root/flow/selftest.sdc \
  RCX_RULES=$platform/rcx_patterns.rules RC_FACTOR=${corner##*:} \
  REPORT=$work/timing_$name.rpt \
    openroad -no_init -no_splash -threads $threads -exit "$root/flow/report.tcl" \
    > "$work/timing_$name.log" 2>&1 || {
      tail -n 20 "$work/timing_$name.log" >&2
      echo "run.sh: timing at $name failed" >&2
      exit 1
    }
done

cp "$work/reports/ihp-sg13g2/selftest/base/5_route_drc.rpt" "$work/route_drc.rpt"
echo "run.sh: reports in $work"
