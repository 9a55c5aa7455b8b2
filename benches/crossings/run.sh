#!/usr/bin/env bash
# Runs each block's shortest bench at the range crossings and keeps every row line.
# usage: benches/crossings/run.sh BENCH...
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root"
config=benches/crossings/crossings.toml
corners="ss_cold_high ff_hot_low ss_passives_bcs ff_passives_wcs"
out=build/crossings
summary=$out/summary.txt

mkdir -p "$out"
: > "$summary"
status=0
for bench in "$@"; do
    for corner in $corners; do
        log=$out/$bench.$corner.log
        if ! signoff sim "$config" "$bench" --corner "$corner" --samples 0 -j "${JOBS:-4}" \
                --out "$out/$bench.$corner" > "$log" 2>&1; then
            echo "$bench $corner: signoff sim failed, see $log" | tee -a "$summary"
            status=1
        fi
        grep '^row ' "$log" | sed "s/^/$bench $corner: /" >> "$summary" || {
            echo "$bench $corner: no row judged, see $log" | tee -a "$summary"
            status=1
        }
    done
done

# a missed row is a finding to record, not a crash
grep -E 'missed|not measured' "$summary" || echo "every row met at the crossings"
exit $status
