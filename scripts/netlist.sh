#!/usr/bin/env bash
set -euo pipefail

if [ $# -ne 2 ]; then
    echo "usage: $0 CELL OUTDIR" >&2
    exit 2
fi
cell=$1
outdir=$2

: "${PDK_ROOT:?PDK_ROOT is not set}"
root=$(cd "$(dirname "$0")/.." && pwd)
schematic=$root/xschem/$cell.sch
rcfile=$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc

for file in "$schematic" "$rcfile"; do
    if [ ! -f "$file" ]; then
        echo "netlist: $file not found" >&2
        exit 1
    fi
done

# xschem can quit without writing a netlist when ~/.xschem is missing (a
# fresh HOME in CI), so the folder is made first.
mkdir -p "$HOME/.xschem"
mkdir -p "$outdir"

# PRIVATE WORK FOLDER
# Each run netlists into its own folder and moves the result into place,
# so parallel runs of the same cell never read a half-written file.
work=$(mktemp -d "$outdir/.netlist.$cell.XXXXXX")
trap 'rm -rf "$work"' EXIT

# The kit's xschemrc opens a bespice socket on port 2022 and xschem keeps
# undo in a temporary folder on disk. A batch run needs neither.
settings='set lvs_netlist 1; set undo_type memory; set bespice_listen_port {}'

# RUN XSCHEM
status=0
xschem -n -s -q -x -r \
    --rcfile "$rcfile" \
    --tcl "$settings" \
    -o "$work" \
    "$schematic" </dev/null >"$work/xschem.log" 2>&1 || status=$?

# CHECK RESULT
netlist=$work/$cell.spice
problem=
if [ "$status" -ne 0 ]; then
    problem="xschem exited with status $status"
elif [ ! -s "$netlist" ]; then
    problem="no netlist written"
elif ! grep -qi "^\.subckt $cell " "$netlist"; then
    problem="no .subckt $cell in $netlist"
elif grep -q "IS MISSING" "$netlist"; then
    problem="unresolved symbols"
fi

if [ -n "$problem" ]; then
    echo "netlist: $cell: $problem" >&2
    cat "$work/xschem.log" >&2
    rm -f "$outdir/$cell.spice"
    exit 1
fi

mv -f "$netlist" "$outdir/$cell.spice"
echo "$outdir/$cell.spice"
