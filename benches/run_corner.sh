#!/usr/bin/env bash
# Runs one deck at tt, ss_cold or ff_hot, outside signoff: the two drawn integrators from
# their extracted netlists in build/extracted (make extracted), the rest from schematics.
# usage: benches/run_corner.sh DECK OUTDIR CORNER
set -euo pipefail

deck=$1
out=$2
corner=$3
root=$(cd "$(dirname "$0")/.." && pwd)
models=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.tech/ngspice

# the corners of signoff/cocshaper.limits.toml
case $corner in
    tt) mos=mos_tt res=res_typ cap=cap_typ vdd=1.2 temp=27 ;;
    ss_cold) mos=mos_ss res=res_wcs cap=cap_wcs vdd=1.08 temp=-20 ;;
    ff_hot) mos=mos_ff res=res_bcs cap=cap_bcs vdd=1.32 temp=85 ;;
    *) echo "run_corner.sh: unknown corner $corner" >&2; exit 2 ;;
esac

for cell in cdta_second cdta_third; do
    if [ ! -s "$root/build/extracted/$cell.spice" ]; then
        echo "run_corner.sh: build/extracted/$cell.spice is missing (make extracted)" >&2
        exit 1
    fi
done

rm -rf "$out"
mkdir -p "$out"
cp "$models/.spiceinit" "$out/"

{
    echo "* cocshaper at $corner: $(basename "$deck")"
    echo ".lib $models/models/cornerMOSlv.lib $mos"
    echo ".lib $models/models/cornerRES.lib $res"
    echo ".lib $models/models/cornerCAP.lib $cap"
    # the extracted resistors are chains of segments: without a shunt their inner
    # nodes make the operating point singular at code 31
    echo ".option method=gear reltol=1e-4 rshunt=1e12"
    echo ".temp $temp"
    echo ".param vdd=$vdd"
    for cell in bias_dac cdta_input output_stage baseline_holder; do
        echo ".include $root/build/netlist/$cell.spice"
    done
    for cell in cdta_second cdta_third; do
        echo ".include $root/build/extracted/$cell.spice"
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
