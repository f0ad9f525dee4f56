#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh    range_ctrl through the stock OpenROAD flow
# ---------------------------------------------------------------------------
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=${SIGNOFF_DIR:+$SIGNOFF_DIR/flow}
work=${work:-$root/build/flow}
mkdir -p "$work"

# yosys-abc hangs under a long TMPDIR
export TMPDIR=/tmp

if ! make -C "$work" -f "$flow_home/Makefile" \
       DESIGN_CONFIG="$root/flow/config.mk" FLOW_HOME="$flow_home" \
       WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log"
  echo "run.sh: the flow failed, see $work/flow.log" >&2
  exit 1
fi
grep -E '^Total  ' "$work/flow.log" | sed 's/^Total */flow elapsed seconds /; s/ *[0-9]* *$//'

RESULTS_DIR=$work/results/ihp-sg13g2/range_ctrl/base \
PLATFORM_DIR=$flow_home/platforms/ihp-sg13g2 \
SDC_SOURCE=$root/flow/constraint.sdc \
  openroad -no_init -no_splash -exit "$root/flow/report.tcl" > "$work/report.log" 2>&1 || {
  tail -n 40 "$work/report.log"
  echo "run.sh: the report failed, see $work/report.log" >&2
  exit 1
}
grep -E '^(slow|fast) |^routing drc |^slack_ns = |^violations = ' "$work/report.log"
