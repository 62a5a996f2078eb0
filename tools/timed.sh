#!/usr/bin/env bash
set -uo pipefail
name=$1
shift
start=$(date +%s)
"$@"
status=$?
mkdir -p build
echo "$name $(( $(date +%s) - start )) s, exit $status" >> build/step_times.txt
exit $status
