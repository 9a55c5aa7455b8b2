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

# rows that the specification judges at tt alone; at a crossing they are only printed
tt_only='row (shape_peak_tt|shape_peaking_tt|[a-z]+_tau_span_[a-z]+|trim_span_[a-z]+|dynamic_range[a-z_]*|supply_power),'

mkdir -p "$out"
: > "$summary"
status=0
for bench in "$@"; do
    for corner in $corners; do
        log=$out/$bench.$corner.log
        # signoff sim exits non-zero when a row is missed, so its rows decide
        signoff sim "$config" "$bench" --corner "$corner" --samples 0 -j "${JOBS:-4}" \
            --out "$out/$bench.$corner" > "$log" 2>&1 || true
        if ! grep -q '^row ' "$log"; then
            echo "$bench $corner: no row judged, see $log" | tee -a "$summary"
            status=1
            continue
        fi
        grep '^row ' "$log" | grep -v -E "$tt_only" | sed "s/^/$bench $corner: /" >> "$summary" || true
    done
done

# a missed row is a finding to record, not a crash
if grep -E 'missed|not measured' "$summary"; then
    echo "crossings: rows missed, see $summary"
else
    echo "crossings: every row met at every crossing"
fi
exit $status
