#!/usr/bin/env bash
# Whole report at typical, with its progress
set -uo pipefail
cd "$(dirname "$0")/.."

out=build/report
log=$out/spec/report/tt/run.log
rm -rf "$out"

# Run the report in the background and print the logic's progress once a minute
echo "report: one whole 562-cycle report at tt takes about 35 minutes of CPU"
signoff sim signoff/husotherm.toml report --corner tt --out "$out" > "$out.log" 2>&1 &
simulation=$!
while kill -0 "$simulation" 2>/dev/null; do
  sleep 60
  last=$(grep -h 'husotherm_digital progress' "$log" 2>/dev/null | tail -n 1)
  echo "report: ${last:-starting}"
done
wait "$simulation"
status=$?

# Print what signoff printed
cat "$out.log"
exit $status
