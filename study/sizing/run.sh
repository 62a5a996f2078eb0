#!/usr/bin/env bash
set -euo pipefail

config=$1
name=$2
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
out=$root/study/sizing/results/$name
cd "$root"
mkdir -p "$out"
rm -f "$out"/*.txt

# BENCHES AT THE THREE CORNERS
for corner in typical slow fast; do
    for bench in ac step dcsweep offset op; do
        echo "signoff sim $config $bench --schematic --corner $corner" > "$out/${bench}_$corner.txt"
        # A row that misses makes signoff exit non-zero, and its lines still go to the file
        signoff sim "$config" "$bench" --schematic --corner "$corner" >> "$out/${bench}_$corner.txt" 2>&1 || true
    done

    # Systematic offset, no mismatch
    echo "signoff sim $config offset --schematic --corner $corner --samples 0" > "$out/systematic_$corner.txt"
    signoff sim "$config" offset --schematic --corner "$corner" --samples 0 >> "$out/systematic_$corner.txt" 2>&1 || true
done
# AC AND STEP OVER MISMATCH
# The bias mirrors' mismatch moves every branch, so the binding rows are also run under samples (second review, case S2).
if [ "${3:-}" = mismatch ]; then
    for corner in slow fast; do
        for bench in ac step; do
            echo "signoff sim $config $bench --schematic --corner $corner --samples 30" > "$out/${bench}_${corner}_mismatch.txt"
            signoff sim "$config" "$bench" --schematic --corner "$corner" --samples 30 >> "$out/${bench}_${corner}_mismatch.txt" 2>&1 || true
        done
    done
fi
echo "$name: $out"
