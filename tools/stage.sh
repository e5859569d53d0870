#!/usr/bin/env bash
# Times one stage of the build against its budget (Sarco architecture, section 11: Budgets).
#   tools/stage.sh NAME BUDGET_MIN -- command...   run the command, print and record its wall time
#   tools/stage.sh NAME BUDGET_MIN --seconds S     record a time measured elsewhere (.ci/run's own stages)
# Prints `stage NAME: S s (budget M min)`, appends that line to build/stages.txt, which .ci/run
# prints as a table, and returns the command's status, so make still stops on a failed stage.
set -uo pipefail

if [ $# -lt 3 ] || { [ "$3" != "--" ] && [ "$3" != "--seconds" ]; }; then
    echo "usage: tools/stage.sh NAME BUDGET_MIN -- command... | tools/stage.sh NAME BUDGET_MIN --seconds S" >&2
    exit 2
fi
name=$1 budget_min=$2 mode=$3
shift 3
root=$(cd "$(dirname "$0")/.." && pwd)

status=0
if [ "$mode" = "--seconds" ]; then
    seconds=$1
else
    [ $# -gt 0 ] || { echo "tools/stage.sh: $name: no command after --" >&2; exit 2; }
    start_ns=$(date +%s%N)
    "$@" || status=$?
    seconds=$(( ($(date +%s%N) - start_ns + 500000000) / 1000000000 ))
fi

line="stage $name: $seconds s (budget $budget_min min)"
echo "$line"
mkdir -p "$root/build"
echo "$line" >> "$root/build/stages.txt"
exit "$status"
