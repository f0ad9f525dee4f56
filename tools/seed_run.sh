#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# seed_run.sh    one filter bench on one mismatch sample
# ---------------------------------------------------------------------------
# Usage: tools/seed_run.sh BENCH SEED [CORNER]
# Runs benches/BENCH.sp on the whole filter with the kit's mismatch models,
# drawn as the sign-off's sample SEED, and the extracted ccii, at CORNER (tt
# by default), in its own folder build/records/BENCH/CORNER_seedSEED, with
# the simulator options of signoff/aafilter.toml, and prints its figures.
# A run whose operating point came from the transient fallback fails.
set -u
bench=$1
seed=$2
corner=${3:-tt}
root=$(cd "$(dirname "$0")/.." && pwd)
kit=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2
python=${PYTHON:-python3}
dir=$root/build/records/$bench/${corner}_seed$seed
rm -rf "$dir"
mkdir -p "$dir"
cp "$kit/libs.tech/ngspice/.spiceinit" "$dir/"
"$python" "$root/tools/corner.py" "$corner" --mismatch --use "ccii=$root/build/pex/ccii.spice" \
  --seed "$seed" > "$dir/corner.spice" || exit 1
# the sign-off's own simulator options, read from its configuration
options=$("$python" -c 'import sys, tomllib; print(tomllib.load(open(sys.argv[1], "rb"))["spice"]["options"])' \
  "$root/signoff/aafilter.toml") || exit 1
echo ".option $options" >> "$dir/corner.spice"
sed -e "s#^\.include \$ROOT/top/aafilter.spice#.include corner.spice#" \
    -e "s#\$ROOT#$root#g" "$root/benches/$bench.sp" > "$dir/run.sp"
( cd "$dir" && PDK=ihp-sg13g2 PDK_ROOT=${PDK_ROOT:-/opt/pdk} ngspice -b run.sp > run.log 2>&1 )
code=$?
echo "== $bench $corner seed $seed"
grep -aE '^[a-z0-9_]+ *= *[-+0-9.eE]+ *$' "$dir/run.log" || { echo "seed_run.sh: $bench $corner seed $seed printed no figure" >&2; exit 1; }
if grep -qi 'transient op' "$dir/run.log"; then
  echo "seed_run.sh: $bench $corner seed $seed took the transient fallback operating point" >&2
  exit 1
fi
exit $code
