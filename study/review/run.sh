#!/usr/bin/env bash
set -euo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
run=${1:-/tmp/work_review}
: "${PDK_ROOT:?set PDK_ROOT}"
export PDK=ihp-sg13g2
export OMP_NUM_THREADS=1

mkdir -p "$run"
cd "$run"

# ngspice reads .spiceinit from the working folder
cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" .spiceinit
echo "set num_threads=1" >> .spiceinit

conditions="typical:mos_tt:1.2:27
slow:mos_ss:1.08:125
fast:mos_ff:1.32:-40
slow_cold:mos_ss:1.08:-40
fast_hot_low:mos_ff:1.08:125"

simulate() {
    local deck=$1 name=$2 corner=$3 vdd=$4 temp=$5 sizes=$6
    sed -e "s/^\.lib cornerMOSlv\.lib .*/.lib cornerMOSlv.lib $corner/" \
        -e "s/^\.param vdd=.*/.param vdd=$vdd/" \
        -e "s/^\.temp .*/.temp $temp/" \
        -e "s/^\.param \(width\|finger\)=.*/.param $sizes/" \
        "$here/$deck.cir" > "$name.cir"
    ngspice -b "$name.cir" > "$name.log" 2>&1
    grep '^result' "$name.log" | cut -d' ' -f2-
}

# CASE 1 NULLING RESISTOR
{
    printf '%-13s %-10s %8s %8s %8s %8s %8s %8s\n' condition rz vsg6_v gm6_ms rz_kohm 2/gm6 rz*gm6 vov_rz
    for size in 6u:0.5u 1.8u:0.13u 12u:1u; do
        w=${size%:*}
        l=${size#*:}
        while IFS=: read -r name corner vdd temp; do
            simulate rz "rz_${name}_$l" "$corner" "$vdd" "$temp" "width=$w length=$l" |
                awk -v n="$name" -v s="$w/$l" '{printf "%-13s %-10s %8.3f %8.3f %8.2f %8.2f %8.2f %8.3f\n", n, s, $1, $2*1e3, $3/1e3, 2/$2/1e3, $4, $5}'
        done <<< "$conditions"
    done
} | tee rz.txt

echo

# CASE 2 BIAS MIRROR
{
    printf '%-8s %-9s %7s %8s %8s %8s %8s %8s %8s %8s\n' corner finger gate_v i5_equal i7_equal i5_mean sigma5_% i7_mean sigma7_% distinct
    for size in 5u:0.3u 5u:1u; do
        w=${size%:*}
        l=${size#*:}
        while IFS=: read -r name corner vdd temp; do
            case $name in typical|slow|fast) ;; *) continue ;; esac
            nominal=$(simulate ratio "ratio_${name}_$l" "$corner" "$vdd" "$temp" "finger=$w length=$l")
            spread=$(simulate mirror "mirror_${name}_$l" "${corner}_mismatch" "$vdd" "$temp" "finger=$w length=$l")
            mv mirror_samples.txt "mirror_${name}_$l.samples"
            distinct=$(awk '{print $2}' "mirror_${name}_$l.samples" | sort -u | wc -l)
            echo "$nominal $spread" |
                awk -v n="$name" -v s="$w/$l" -v d="$distinct" '{printf "%-8s %-9s %7.3f %8.3f %8.2f %8.3f %8.2f %8.2f %8.2f %8d\n", n, s, $1, $2, $3, $6, $7, $8, $9, d}'
        done <<< "$conditions"
    done
} | tee mirror.txt
