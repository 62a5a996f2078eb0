#!/usr/bin/env bash
set -euo pipefail

source "$(dirname "${BASH_SOURCE[0]}")/cell.sh"
schematic=$root/xschem/$cell.sch
out_dir=$root/build/netlist
netlist=$out_dir/$cell.spice
log=$out_dir/$cell.xschem.log

fail() {
    echo "$cell: $1, see $log" >&2
    exit 1
}

if [ ! -f "$schematic" ]; then
    echo "$cell: no schematic $schematic" >&2
    exit 1
fi

# xschem needs its config folder under HOME
mkdir -p "$HOME/.xschem" "$out_dir"
rm -f "$netlist"

# Undo in memory keeps parallel runs from sharing one undo folder on disk.
status=0
xschem -x -q -n -s -r \
    --rcfile "$root/xschem/xschemrc" \
    --tcl 'set undo_type memory; set top_is_subckt 1; set lvs_netlist 1' \
    -o "$out_dir" -N "$cell.spice" \
    "$schematic" > "$log" 2>&1 || status=$?

# CHECKS
# xschem exits 0 when the rc fails or a symbol is missing, so we also read the log and the netlist.
[ "$status" -eq 0 ] || fail "xschem exited with $status"
[ -s "$netlist" ] || fail "no netlist written"
grep -qi "^\.subckt $cell\b" "$netlist" || fail "no .subckt $cell in $netlist"
grep -qi '^\.ends' "$netlist" || fail "no .ends in $netlist"
if grep -q 'IS MISSING' "$netlist" || grep -qE 'Symbol not found|Tcl_AppInit\(\) error' "$log"; then
    fail "xschem could not load its rc or a symbol"
fi

echo "$cell: $netlist"
