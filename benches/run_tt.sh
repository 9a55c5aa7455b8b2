#!/usr/bin/env bash
# Runs one deck on the schematic netlists at tt, 1.2 V, 27 C, outside signoff.
# usage: benches/run_tt.sh DECK OUTDIR
set -euo pipefail

deck=$1
out=$2
root=$(cd "$(dirname "$0")/.." && pwd)
models=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.tech/ngspice

rm -rf "$out"
mkdir -p "$out"
cp "$models/.spiceinit" "$out/"

{
    echo "* cocshaper at tt: $(basename "$deck")"
    echo ".lib $models/models/cornerMOSlv.lib mos_tt"
    echo ".lib $models/models/cornerRES.lib res_typ"
    echo ".lib $models/models/cornerCAP.lib cap_typ"
    echo ".option method=gear reltol=1e-4"
    echo ".param vdd=1.2"
    for cell in bias_dac cdta_input cdta_second cdta_third output_stage baseline_holder; do
        echo ".include $root/build/netlist/$cell.spice"
    done
    echo ".include $root/spice/cocshaper.spice"
    echo ".include $root/$deck"
    echo ".end"
} > "$out/run.spice"

# ngspice exits 0 after an aborted analysis, so its log is checked as well
cd "$out"
if ! PDK=ihp-sg13g2 ngspice -b run.spice > run.log 2>&1 || grep -q -i -e '^error' -e 'aborted' run.log; then
    grep -i -B 2 -e '^error' -e 'aborted' run.log >&2 || tail -n 20 run.log >&2
    exit 1
fi
