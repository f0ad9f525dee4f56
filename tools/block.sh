#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# block.sh    runs one block deck at each of its corners
# ---------------------------------------------------------------------------
# Usage: tools/block.sh benches/blocks/NAME.sp
# A deck that names its corners on a line '* corners: tt ss_cold' includes
# corner.spice, written for each corner by tools/corner.py. A line
# '* mismatch' selects the kit's mismatch models, '* seed: N' the sign-off's
# mismatch sample N, and '* extracted' the
# extracted netlist of the drawn ccii. Other decks hold their own
# .lib lines and run once. CORNERS in the environment replaces the deck's
# own list, for the crossing runs, and OUT the folder under which the runs
# go (build/blocks by default), so that records never share a run folder.
set -u
deck=$1
root=$(cd "$(dirname "$0")/.." && pwd)
name=$(basename "$deck" .sp)
kit=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2
corners=$(sed -n 's/^\* corners: *//p' "$deck" | head -n 1)
[ -n "$corners" ] && [ -n "${CORNERS:-}" ] && corners=$CORNERS
flags=""
grep -q '^\* mismatch' "$deck" && flags="--mismatch"
grep -q '^\* extracted' "$deck" && flags="$flags --use ccii=$root/build/pex/ccii.spice"
seed=$(sed -n 's/^\* seed: *//p' "$deck" | head -n 1)
[ -n "$seed" ] && flags="$flags --seed $seed"
out=${OUT:-$root/build/blocks}
status=0

run() {
  local folder=$1 label=$2
  mkdir -p "$folder"
  cp "$kit/libs.tech/ngspice/.spiceinit" "$folder/"
  ( cd "$folder" && PDK=ihp-sg13g2 PDK_ROOT=${PDK_ROOT:-/opt/pdk} \
      ngspice -b "$root/$deck" > run.log 2>&1 )
  local code=$?
  echo "== $name $label"
  if [ $code -ne 0 ] || grep -qiE '^(error|.*fatal)' "$folder/run.log"; then
    tail -n 40 "$folder/run.log"
    echo "block.sh: $name $label failed" >&2
    return 1
  fi
  if ! grep -qE '^[a-z0-9_]+ *= *[-+0-9.eE]+' "$folder/run.log"; then
    echo "block.sh: $name $label printed no figure" >&2
    return 1
  fi
  grep -aE '^(case .*|[a-z0-9_]+ *= *.*)$' "$folder/run.log"
}

if [ -z "$corners" ]; then
  run "$out/$name" "" || status=1
else
  for corner in $corners; do
    folder=$out/$name/$corner
    mkdir -p "$folder"
    python3 "$root/tools/corner.py" "$corner" $flags > "$folder/corner.spice" || { status=1; continue; }
    run "$folder" "$corner" || status=1
  done
fi
exit $status
