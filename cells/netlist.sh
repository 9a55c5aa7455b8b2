#!/usr/bin/env bash
# Netlist one leaf cell schematic with xschem into a plain subcircuit for .include
set -euo pipefail

usage() {
    echo "usage: cells/netlist.sh [-o OUTDIR] CELL.sch" >&2
    exit 2
}

fail() {
    echo "netlist.sh: $*" >&2
    exit 1
}

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
outdir=$root/build/netlist
while getopts o: option; do
    case $option in
        o) outdir=$OPTARG ;;
        *) usage ;;
    esac
done
shift $((OPTIND - 1))
[[ $# == 1 ]] || usage

schematic=$1
cell=$(basename "$schematic" .sch)
[[ -f $schematic ]] || fail "no schematic $schematic"
[[ -n ${PDK_ROOT:-} ]] || fail "PDK_ROOT is not set"

# the kit xschemrc picks its library and DRC scripts from PDK, which may name another kit here
export PDK=ihp-sg13g2

mkdir -p "$outdir" "$HOME/.xschem"
rm -f "$outdir/$cell.spice"
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

# xschem 3.4.7 can exit 10 after writing a good netlist, so the netlist is judged instead
status=0
xschem -n -s -q -x --rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc" \
    --tcl 'set undo_type memory' -o "$scratch" "$schematic" \
    > "$scratch/xschem.log" 2>&1 || status=$?

raw=$scratch/$cell.spice
reject() {
    [[ -f $raw ]] && cp "$raw" "$outdir/$cell.rejected.spice"
    echo "xschem exit status $status" >&2
    sed 's/^/  xschem: /' "$scratch/xschem.log" >&2
    fail "$cell: $*"
}

# a missing symbol leaves only a comment where the device was
[[ -s $raw ]] || reject "xschem wrote no netlist"
if grep -n 'IS MISSING' "$raw" >&2; then
    reject "symbols missing in the netlist above, devices were dropped"
fi
[[ $(grep -c "^\*\*\.subckt $cell\( \|$\)" "$raw") == 1 ]] || reject "no '**.subckt $cell' line"
[[ $(grep -c '^\*\*\.ends$' "$raw") == 1 ]] || reject "no '**.ends' line"
grep -q '^[A-Za-z]' "$raw" || reject "no devices"

# xschem comments out the top cell's .subckt and .ends
sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends$/.ends/' -e '/^\.end$/d' \
    "$raw" > "$outdir/$cell.spice"
rm -f "$outdir/$cell.rejected.spice"
echo "$schematic -> $outdir/$cell.spice ($(grep -c '^[A-Za-z]' "$outdir/$cell.spice") devices)"
