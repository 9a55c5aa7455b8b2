#!/usr/bin/env bash
# Runs one deck at tt, 1.2 V, 27 C, outside signoff: the two drawn integrators extracted,
# the rest from schematics.
# usage: benches/run_tt.sh DECK OUTDIR
set -euo pipefail
exec "$(dirname "$0")/run_corner.sh" "$1" "$2" tt
