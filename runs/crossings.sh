#!/usr/bin/env bash
# ---------------------------------------------------------------- crossings.sh
# Converter benches at the crossings, outside CI
# ----------------------------------------------------------------
set -uo pipefail
cd "$(dirname "$0")/.."

SIGNOFF=${SIGNOFF:-signoff}
JOBS=${JOBS:-3}
OUT=build/crossings
CORNERS=${CORNERS:-"ff_hot_low sf_cold_high ss_cold_high fs_hot_low ss_cold_bcs ff_cold_wcs"}
BENCHES=${BENCHES:-"conversion model comparator_noise comparator_offset"}

mkdir -p "$OUT"

# ---------------------------------------------------------------- runs
# One run folder per job and one thread per ngspice run; the model bench runs
# four ngspice processes at once. Only the offset bench draws
# samples, 30 seeded ones as at the cold corners, since --samples reaches
# every bench that it runs.

for corner in $CORNERS; do
    for bench in $BENCHES; do
        echo "$bench $corner"
    done
done | xargs -P "$JOBS" -L 1 sh -c '
    samples=""
    [ "$1" = comparator_offset ] && samples="--samples 30"
    "$0" sim runs/crossings.toml "$1" --corner "$2" $samples -j 1 \
        --out "'"$OUT"'/$1.$2" > "'"$OUT"'/$1.$2.log" 2>&1
    echo "$1 $2 exit $?"' "$SIGNOFF"

# ---------------------------------------------------------------- summary

status=0
for corner in $CORNERS; do
    for bench in $BENCHES; do
        log="$OUT/$bench.$corner.log"
        echo "---------------------------------------------------------------- $bench $corner"
        if grep -q '^row ' "$log" 2>/dev/null; then
            grep -E '^(row|'"$bench"' )' "$log" | cut -c1-2000
        else
            echo "no figures; see $log"
            status=1
        fi
        grep -qiE '^row .*(miss|not met|fail)|SIGNOFF (FAIL|ERROR)' "$log" 2>/dev/null && status=1
    done
done
exit $status
