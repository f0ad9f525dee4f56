#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh    range_ctrl bench and reset test in Icarus
# ---------------------------------------------------------------------------
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
out=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$out"
cd "$root"

# compile, warnings as errors
compile() {
  local top=$1 image=$2
  shift 2
  iverilog -g2012 -Wall -o "$image" -s "$top" "$@" 2> "$image.warnings"
  if [ -s "$image.warnings" ]; then
    cat "$image.warnings" >&2
    return 1
  fi
}

# the full copy runs range_ctrl's own default count
cycles=$(sed -n 's/^ *parameter int SETTLE_CYCLES = \([0-9][0-9]*\)$/\1/p' rtl/range_ctrl.sv)
if [ -z "$cycles" ]; then
  echo "run.sh: no SETTLE_CYCLES default in rtl/range_ctrl.sv" >&2
  exit 1
fi
compile range_ctrl_tb "$out/bench.vvp" -P range_ctrl_tb.FULL_CYCLES="$cycles" \
  rtl/range_ctrl.sv benches/logic/range_check.sv benches/logic/range_ctrl_tb.sv
compile range_reset_tb "$out/reset.vvp" \
  rtl/range_ctrl.sv benches/logic/range_reset_tb.sv

# run
vvp -n "$out/bench.vvp" > "$out/bench.log"
vvp -n "$out/reset.vvp" > "$out/reset.log"
grep -v '\$finish called' "$out/bench.log" "$out/reset.log" --no-filename

# each log must end with its figure
for pair in "bench.log failures" "reset.log unknown_outputs"; do
  set -- $pair
  if [ "$(grep -c "^$2 = [0-9][0-9]*$" "$out/$1")" != 1 ]; then
    echo "run.sh: $1 holds no single '$2 = N' line" >&2
    exit 1
  fi
done
