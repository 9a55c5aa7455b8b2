#!/usr/bin/env bash
# Idle current by block at tt, and each block's share of a 20 mV supply step at out, stepped
# alone, at tt, ss_cold and ff_hot. Row "none" steps nothing: it is the bench's own floor.
# usage: benches/blocks/supply_split.sh OUTDIR
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
out=$1
cd "$root"
# run_corner.sh takes its deck relative to the project root
out=$(realpath -m --relative-to="$root" "$out")
blocks=(none bias_dac cdta_input cdta_second cdta_third output_stage baseline_holder)
corners=(tt ss_cold ff_hot)
mkdir -p "$out"

# one run a block and corner, four at a time
jobs=()
for corner in "${corners[@]}"; do
    for stepped in "${!blocks[@]}"; do
        dir=$out/$corner.${blocks[$stepped]}
        mkdir -p "$dir"
        deck=$dir/deck.spice
        printf '* supply split, %s stepped\n.param stepped = %d\n.include %s\n' \
            "${blocks[$stepped]}" "$stepped" "$root/benches/blocks/supply_split.spice" > "$deck"
        jobs+=("$corner $dir")
    done
done
printf '%s\n' "${jobs[@]}" | xargs -P 4 -L 1 bash -c \
    'dir=$1/run; "'"$root"'/benches/run_corner.sh" "$1/deck.spice" "$dir" "$0"'

figure() { sed -n "s/^$2 = //p" "$1/run/run.log" | tail -n 1; }

echo "Idle current by block at tt (uA)"
for block in "${blocks[@]:1}" total; do
    printf '  %-16s %s\n' "$block" "$(figure "$out/tt.none" "${block}_ua")"
done

echo "Excursion at out within 20 us of a 20 mV step on one block's supply, % of the 500 fC peak"
printf '  %-16s %10s %10s %10s\n' block "${corners[@]}"
for block in "${blocks[@]}"; do
    row=()
    for corner in "${corners[@]}"; do
        row+=("$(figure "$out/$corner.$block" split_share_pct)")
    done
    printf '  %-16s %10s %10s %10s\n' "$block" "${row[@]}"
done
