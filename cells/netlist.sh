#!/usr/bin/env bash
# Netlist one leaf cell schematic with xschem and check it against its device list
set -euo pipefail

usage() {
    cat >&2 <<'EOF'
usage: cells/netlist.sh [-o OUTDIR] [-s SOURCE] CELL.sch
       cells/netlist.sh --check NETLIST SOURCE
EOF
    exit 2
}

fail() {
    echo "netlist.sh: $*" >&2
    exit 1
}

# normalized device list: one line per statement, parameters sorted
# A source (second argument 1) starts with a title line and gives wire loads as
# 'capa value=...', which is rewritten to the form xschem writes.
device_list() {
    awk -v source="$2" '
        function flush() {
            if (statement != "") emit(statement)
            statement = ""
        }
        function emit(text,   count, tokens, i, j, positional, parameters, swap, line) {
            count = split(tolower(text), tokens)
            if (tokens[1] == ".subckt") {
                inside = 1
                line = "subckt"
                for (i = 2; i <= count; i++) line = line " " tokens[i]
                print line
                return
            }
            if (tokens[1] == ".ends") { inside = 0; return }
            if (tokens[1] == ".end") return

            # xschem writes a capa line with its value in place of the model
            if (source && inside && tokens[1] ~ /^c/ && tokens[4] == "capa" &&
                !index(tokens[2] tokens[3], "=")) {
                for (i = 5; i <= count; i++)
                    if (tokens[i] ~ /^value=/) {
                        tokens[4] = substr(tokens[i], 7)
                        tokens[i] = tokens[count]
                        count--
                        break
                    }
            }

            positional = ""
            parameters = 0
            for (i = 1; i <= count; i++) {
                if (index(tokens[i], "=")) list[++parameters] = tokens[i]
                else positional = positional " " tokens[i]
            }
            for (i = 2; i <= parameters; i++)
                for (j = i; j > 1 && list[j - 1] > list[j]; j--) {
                    swap = list[j]; list[j] = list[j - 1]; list[j - 1] = swap
                }
            line = (inside ? "device" : "outside") positional
            for (i = 1; i <= parameters; i++) line = line " " list[i]
            print line
        }
        { sub(/\r$/, "") }
        NR == 1 && source { next }
        { sub(/;.*/, "") }
        /^\+/ { statement = statement " " substr($0, 2); next }
        /^[ \t]*\*/ || /^[ \t]*$/ { next }
        { flush(); statement = $0 }
        END { flush() }
    ' "$1"
}

# checks on a raw xschem netlist
check_netlist() {
    local raw=$1 source=$2 cell=$3 restored=$4

    [[ -s $raw ]] || fail "$cell: xschem wrote no netlist"
    if grep -n 'IS MISSING' "$raw" >&2; then
        fail "$cell: symbols missing in the netlist above, devices were dropped"
    fi
    [[ $(grep -c "^\*\*\.subckt $cell\( \|$\)" "$raw") == 1 ]] ||
        fail "$cell: no '**.subckt $cell' line in $raw"
    [[ -f $source ]] || fail "$cell: no source $source to compare with"

    # plain subcircuit for .include
    sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends$/.ends/' -e '/^\.end$/d' \
        "$raw" > "$restored"

    local difference
    if ! difference=$(diff <(device_list "$source" 1 | sort) <(device_list "$restored" 0 | sort)); then
        echo "$difference" | sed -e 's/^</  source:/' -e 's/^>/  netlist:/' -e '/^[0-9]/d; /^---/d' >&2
        fail "$cell: netlist differs from $source (run make schematics after editing a source)"
    fi
}

if [[ ${1:-} == --check ]]; then
    [[ $# == 3 ]] || usage
    scratch=$(mktemp -d)
    trap 'rm -rf "$scratch"' EXIT
    check_netlist "$2" "$3" "$(basename "$3" .spice)" "$scratch/restored.spice"
    echo "$2 matches $3"
    exit 0
fi

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
outdir=$root/build/netlist
source=
while getopts o:s: option; do
    case $option in
        o) outdir=$OPTARG ;;
        s) source=$OPTARG ;;
        *) usage ;;
    esac
done
shift $((OPTIND - 1))
[[ $# == 1 ]] || usage

schematic=$1
cell=$(basename "$schematic" .sch)
[[ -f $schematic ]] || fail "no schematic $schematic"
[[ -n $source ]] || source=$(dirname "$schematic")/src/$cell.spice
[[ -n ${PDK_ROOT:-} ]] || fail "PDK_ROOT is not set"

# the kit xschemrc picks its library and DRC scripts from PDK, which may name another kit here
export PDK=ihp-sg13g2

mkdir -p "$outdir" "$HOME/.xschem"
rm -f "$outdir/$cell.spice"
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

# xschem 3.4.7 can exit 10 after writing a good netlist, so its status is only reported
status=0
xschem -n -s -q -x --rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc" \
    --tcl 'set undo_type memory' -o "$scratch" "$schematic" \
    > "$scratch/xschem.log" 2>&1 || status=$?

if ! (check_netlist "$scratch/$cell.spice" "$source" "$cell" "$scratch/restored.spice"); then
    [[ -f $scratch/$cell.spice ]] && cp "$scratch/$cell.spice" "$outdir/$cell.rejected.spice"
    echo "xschem exit status $status" >&2
    sed 's/^/  xschem: /' "$scratch/xschem.log" >&2
    exit 1
fi

mv "$scratch/restored.spice" "$outdir/$cell.spice"
rm -f "$outdir/$cell.rejected.spice"
echo "$schematic -> $outdir/$cell.spice ($(grep -c '^[A-Za-z]' "$outdir/$cell.spice") devices)"
