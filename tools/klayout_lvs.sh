#!/usr/bin/env bash
set -euo pipefail

source "$(dirname "${BASH_SOURCE[0]}")/cell.sh"
layout=$root/build/gds/$cell.gds
netlist=$root/build/netlist/$cell.spice
run_dir=$root/build/klayout_lvs/$cell
deck=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py
python=${PYTHON_EXE:-python3}

# Exit 1 is a netlist mismatch, exit 2 is a run we could not judge.
verdict() {
    echo "$cell: $1"
    exit "$2"
}

error() {
    echo "$cell: $1" >&2
    verdict MISMATCH 2
}

# INPUTS
[[ $cell =~ ^[A-Za-z0-9_]+$ ]] || error "bad cell name"
[ -s "$layout" ] || error "no layout $layout"
[ -s "$netlist" ] || error "no netlist $netlist"
[ -f "$deck" ] || error "no LVS deck $deck"

rm -rf "$run_dir"
mkdir -p "$run_dir"

# RUN
# The deck exits 0 on a mismatch, so its exit code only tells a crash.
status=0
"$python" "$deck" \
    --layout="$layout" \
    --netlist="$netlist" \
    --topcell="$cell" \
    --run_dir="$run_dir" \
    --run_mode=deep \
    > "$run_dir/run_lvs.out" 2>&1 || status=$?
[ "$status" -eq 0 ] || error "run_lvs.py exited with $status, see $run_dir/run_lvs.out"

# RESULT
# The reader prints one word, so a crash inside it cannot pass for a verdict.
result=$("$python" - "$run_dir" "$cell" <<'PYTHON' || true
import os
import re
import sys

run_dir, cell = sys.argv[1:3]
log_path = os.path.join(run_dir, cell + ".log")
lvsdb_path = os.path.join(run_dir, cell + ".lvsdb")


def unreadable(reason):
    print(f"{cell}: {reason}", file=sys.stderr)
    sys.exit(2)


try:
    import klayout.db as db
except ImportError:
    unreadable("no klayout module in " + sys.executable)

try:
    with open(log_path) as log_file:
        log = log_file.read()
except OSError:
    unreadable("no deck log " + log_path)

log_pass = "Congratulations! Netlists match." in log
log_fail = "ERROR : Netlists don't match" in log
if log_pass == log_fail:
    unreadable("deck log gives no single result, see " + log_path)

if not os.path.isfile(lvsdb_path):
    unreadable("no LVS database " + lvsdb_path)
lvs = db.LayoutVsSchematic()
try:
    lvs.read(lvsdb_path)
except RuntimeError as error:
    unreadable(f"cannot read {lvsdb_path}: {error}")
xref = lvs.xref()
if xref is None:
    unreadable("no cross reference in " + lvsdb_path)

good = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)


def describe(device):
    if device is None:
        return "none"
    values = " ".join(f"{name}={device.parameter(name):g}" for name in ("W", "L") if device.device_class().has_parameter(name))
    return f"{device.expanded_name()} {device.device_class().name} {values}".strip()


# Up to ten unmatched items per circuit go to stderr, to start the debug from.
bad_pairs = 0
top_matched = False
for pair in xref.each_circuit_pair():
    layout, schematic = pair.first(), pair.second()
    name = (layout or schematic).name
    if layout is not None and layout.name.lower() == cell.lower() and pair.status() in good:
        top_matched = True
    if pair.status() in good:
        continue
    bad_pairs += 1
    print(f"{cell}: circuit {name} {pair.status()}", file=sys.stderr)
    shown = 0
    # A parameter difference shows as a device match with warning.
    for device_pair in xref.each_device_pair(pair):
        if device_pair.status() != db.NetlistCrossReference.Match and shown < 10:
            shown += 1
            print(f"  device {device_pair.status()} layout {describe(device_pair.first())} schematic {describe(device_pair.second())}", file=sys.stderr)
    for net_pair in xref.each_net_pair(pair):
        if net_pair.status() not in good and shown < 10:
            shown += 1
            layout_net = net_pair.first().expanded_name() if net_pair.first() else "none"
            schematic_net = net_pair.second().expanded_name() if net_pair.second() else "none"
            print(f"  net {net_pair.status()} layout {layout_net} schematic {schematic_net}", file=sys.stderr)

# Port mismatches sit in the circuit logs, which the Python API does not expose.
errors = [entry.message for entry in lvs.each_log_entry() if entry.severity == db.Severity.Error]
with open(lvsdb_path) as lvsdb_file:
    lvsdb = lvsdb_file.read()
pattern = r"(?:\bM|\bmessage)\((?:E|error) (?:B|description)\('((?:[^'\\]|\\.)*)'\)"
errors += [message.replace("\\'", "'") for message in re.findall(pattern, lvsdb)]
for message in errors[:10]:
    print(f"{cell}: {message}", file=sys.stderr)

if log_fail:
    print("MISMATCH")
elif bad_pairs or errors or not top_matched:
    unreadable(f"deck log says match but {lvsdb_path} does not")
else:
    print("matched")
PYTHON
)

case $result in
    matched) verdict matched 0 ;;
    MISMATCH)
        echo "$cell: details in $run_dir/$cell.lvsdb" >&2
        verdict MISMATCH 1
        ;;
    *) error "could not read the result in $run_dir" ;;
esac
