#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
out=$root/study/parasitics/results
scratch=$root/build/parasitics
conditions="typical slow fast slow_cold fast_hot_low slow_fast_passives fast_slow_passives"
attempts="attempt6 attempt7 attempt8 attempt9 attempt10"
lanes=${LANES:-4}
part=${1:-design}
cd "$root"
make --no-print-directory build
rm -rf "$scratch"
mkdir -p "$scratch"

# One run into its file, the command first
# A row that misses makes signoff exit non-zero, and its lines still go to the file
record() {
    local file=$1
    shift
    echo "tclsh study/parasitics/allowance.tcl $*" > "$file"
    tclsh study/parasitics/allowance.tcl "$@" >> "$file" 2>&1 || true
}
export -f record

# RUN LIST
# One line a run, the result file and then the script's arguments. Each run has a name, so a folder of its own.
case $part in
    design)
        rm -rf "$out/review" "$out/opamp" "$out/sensitivity"
        mkdir -p "$out/review" "$out/opamp" "$out/sensitivity"
        {
            for condition in $conditions; do
                echo "$out/review/ac_$condition.txt study/parasitics/review.txt ac $condition --netlist study/sizing/attempt5.spice --name review_$condition"
                for bench in ac step dcsweep op startup; do
                    echo "$out/opamp/${bench}_$condition.txt study/parasitics/allowance.txt $bench $condition --name opamp_${bench}_$condition"
                done
            done
            for condition in fast slow_cold; do
                echo "$out/opamp/mismatch_ac_$condition.txt study/parasitics/allowance.txt ac $condition --name opamp_mismatch_$condition --samples 50 -j 1"
            done

            # Sensitivity, 10 fF on one inner node alone
            for node in $(tclsh study/parasitics/nodes.tcl build/netlist/opamp.spice); do
                echo "$node 10f" > "$scratch/$node.txt"
                for condition in fast slow_cold; do
                    echo "$out/sensitivity/${condition}_$node.txt build/parasitics/$node.txt ac $condition --name sensitivity_${condition}_$node"
                done
            done
        } > "$scratch/runs.txt"
        ;;
    attempts)
        {
            for attempt in $attempts; do
                rm -rf "${out:?}/$attempt"
                mkdir -p "$out/$attempt"
                for condition in $conditions; do
                    for bench in ac step dcsweep; do
                        echo "$out/$attempt/${bench}_$condition.txt study/parasitics/allowance.txt $bench $condition --netlist study/sizing/$attempt.spice --name ${attempt}_${bench}_$condition"
                    done
                done
                echo "$out/$attempt/mismatch_ac_fast.txt study/parasitics/allowance.txt ac fast --netlist study/sizing/$attempt.spice --name ${attempt}_mismatch_fast --samples 50 -j 1"
            done
        } > "$scratch/runs.txt"
        ;;
    *)
        echo "usage: study/parasitics/run.sh ?design|attempts?" >&2
        exit 2
        ;;
esac

xargs -P "$lanes" -L 1 bash -c 'record "$@"' record < "$scratch/runs.txt"
echo "parasitics: $out"
