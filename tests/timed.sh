#!/usr/bin/env bash
set -uo pipefail

# usage: tests/timed.sh LABEL COMMAND ARGUMENTS..
if [ $# -lt 2 ]; then
    echo "usage: $0 LABEL COMMAND ARGUMENTS.." >&2
    exit 2
fi
label=$1
shift
mkdir -p build
started=$(date +%s)
"$@"
status=$?
seconds=$(( $(date +%s) - started ))
printf '%-24s %6d s  exit %d\n' "$label" "$seconds" "$status" | tee -a build/test_times.txt
exit $status
