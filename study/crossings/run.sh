#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
config=study/crossings/crossings.toml
out=$root/study/crossings/results
conditions="typical slow fast slow_cold fast_hot_low slow_fast_passives fast_slow_passives"
cd "$root"
make --no-print-directory build

for condition in $conditions; do
    mkdir -p "$out/$condition"
    rm -f "$out/$condition"/*.txt
done
mkdir -p "$out/mismatch"
rm -f "$out/mismatch"/*.txt "$out/mismatch"/*.csv

# One run into its file, the command first
# A row that misses makes signoff exit non-zero, and its lines still go to the file
record() {
    local file=$1
    shift
    echo "signoff sim $*" > "$file"
    signoff sim "$@" >> "$file" 2>&1 || true
}

# Mismatch, then each sample's figures
# The samples' logs live in build/signoff/crossings.sim.BENCH until the next run of that bench,
# so they are read before it starts.
sampled() {
    local bench=$1 corner=$2
    record "$out/mismatch/${bench}_$corner.txt" $config "$bench" --schematic --corner "$corner" --samples 50 -j 1
    tclsh study/crossings/crossings.tcl samples "$bench" "$corner"
}

# Each lane runs its benches one at a time. Two runs of one bench would share a folder, so no bench is in both.
lane() {
    for bench in "$@"; do
        for condition in $conditions; do
            record "$out/$condition/$bench.txt" $config "$bench" --schematic --corner "$condition"
        done
        case $bench in
            ac|step)
                sampled "$bench" slow
                sampled "$bench" fast
                ;;
            op)
                sampled op typical
                ;;
        esac
    done
}

# TWO LANES
lane step &
first=$!
lane ac op dcsweep startup &
second=$!
status=0
wait $first || status=1
wait $second || status=1
echo "crossings: $out"
exit $status
