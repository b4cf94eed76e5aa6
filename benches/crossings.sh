#!/usr/bin/env bash
# ============================================================================
# crossings.sh    a bench at the corner crossings, outside CI
# ============================================================================
# usage: benches/crossings.sh BENCH [SAMPLES]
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
    signoff sim signoff/eritrack.toml "$bench" --corner "$corner" --at "temp=$temp" --at "vdd=$vdd" \
        --samples "$samples" --out "$folder" > "$folder.log" 2>&1
    python3 - "$folder/spec/$bench" "$corner" "$temp" "$vdd" >> "$report" <<'PY'
import glob, re, statistics, sys
folder, corner, temp, vdd = sys.argv[1:]
logs = sorted(glob.glob(f"{folder}/*/run.log"))
if not logs:
    sys.exit(f"no runs under {folder}")
values = {}
for log in logs:
    for name, number in re.findall(r"^(\w+) = (\S+)$", open(log).read(), re.M):
        values.setdefault(name, []).append(float(number))
for name, found in sorted(values.items()):
    if len(found) != len(logs):
        sys.exit(f"{name}: {len(found)} of {len(logs)} runs printed it under {folder}")
    sigma = statistics.stdev(found) if len(found) > 1 else 0.0
    print(f"{corner:8s} {temp:>5s} C {vdd} V  {name:14s} n {len(found):3d}  mean {statistics.mean(found):9.3f}  "
          f"sigma {sigma:8.3f}  min {min(found):9.3f}  max {max(found):9.3f}")
PY
done
cat "$report"
