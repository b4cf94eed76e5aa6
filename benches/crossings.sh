#!/usr/bin/env bash
# ============================================================================
# crossings.sh    a bench at the corner crossings, outside CI
# ============================================================================
# usage: benches/crossings.sh BENCH [SAMPLES], SAMPLES 0 for the nominal run
# Runs signoff sim on the extracted cells at each crossing of section 2.5 of
# the plan that the seven signed-off corners leave out, and writes the mean,
# sigma and range of every figure to build/crossings/BENCH.txt.
set -euo pipefail
cd "$(dirname "$0")/.."
bench=${1:?usage: benches/crossings.sh BENCH [SAMPLES]}
samples=${2:-40}
out=build/crossings
mkdir -p "$out"
report="$out/$bench.txt"
: > "$report"

# corner (for its process)   temperature   supply
crossings=(
    "ss_hot   -40  1.08"
    "ff_cold  125  1.08"
    "sf       -40  1.08"
    "sf       -40  1.32"
    "sf       125  1.08"
    "sf       125  1.32"
    "fs       -40  1.08"
    "fs       -40  1.32"
    "fs       125  1.08"
    "fs       125  1.32"
)

for line in "${crossings[@]}"; do
    read -r corner temp vdd <<< "$line"
    folder="$out/$bench-$corner-$temp-$vdd"
    # signoff sim exits non-zero on a missed row; the run's figures are still
    # read below, where a run without them fails, and the missed rows are listed
    signoff sim signoff/eritrack.toml "$bench" --corner "$corner" --at "temp=$temp" --at "vdd=$vdd" \
        --samples "$samples" --out "$folder" > "$folder.log" 2>&1 || true
    grep "^row .*, missed" "$folder.log" | sed "s/^/$corner $temp C $vdd V  /" >> "$report" || true
    python3 - "$folder" "$bench" "$corner" "$temp" "$vdd" >> "$report" <<'PY'
import sys
sys.path.insert(0, ".")
from eritrack.bench import figures
from eritrack.study import runs, statistics
folder, bench, corner, temp, vdd = sys.argv[1:]

# the figures of the first run; a run that lacks one of them fails
found, _ = runs(folder, bench, [])
first = min(found)
names = sorted(figures(open(f"{folder}/spec/{bench}/{first}/run.log").read()))
table, _ = runs(folder, bench, names)
for name in names:
    sums = statistics([row[name] for row in table.values()])
    print(f"{corner:8s} {temp:>5s} C {vdd} V  {name:14s} n {len(table):3d}  mean {sums['mean']:9.3f}  "
          f"sigma {sums['sigma']:8.3f}  min {sums['least']:9.3f}  max {sums['greatest']:9.3f}")
PY
done
cat "$report"
