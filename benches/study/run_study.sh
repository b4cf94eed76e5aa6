#!/usr/bin/env bash
# ============================================================================
# run_study.sh    timing study runs at the generator's level per corner
# ============================================================================
# usage: benches/study/run_study.sh BENCH [signoff sim options]
# Writes build/study_runs/BENCH/CORNER/ and prints what each run prints.
set -euo pipefail
cd "$(dirname "$0")/../.."

bench=$1
shift

# settled level of read_level.sp at each corner, in volts
levels="tt=0.5480 tt_cold=0.5799 tt_hot=0.5097 ss_hot=0.5108 ff_cold=0.5524 sf=0.5967 fs=0.5000"
[ -n "${CORNERS:-}" ] && levels=$(for entry in $levels; do case " $CORNERS " in *" ${entry%%=*} "*) echo "$entry" ;; esac; done)

# every corner runs, and a corner whose runs failed fails the whole call
status=0
for entry in $levels; do
    corner=${entry%%=*}
    level=${entry#*=}
    signoff sim signoff/eritrack.toml "$bench" --corner "$corner" --at level="$level" \
        --out "build/study_runs/$bench/$corner" "$@" || status=1
done
exit $status
