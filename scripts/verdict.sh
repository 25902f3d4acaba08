#!/usr/bin/env bash
# Passes only when the last line of a signoff output is SIGNOFF PASS or SIGNOFF OPEN
set -euo pipefail
output=${1:?usage: verdict.sh SIGNOFF_OUTPUT}
[ -r "$output" ] || { echo "verdict: cannot read $output" >&2; exit 2; }
last=$(grep -v '^[[:space:]]*$' "$output" | tail -n 1 || true)
echo "verdict: ${last:-none}"
case "$(echo "$last" | awk '{print $1, $2}')" in
  "SIGNOFF PASS"|"SIGNOFF OPEN") ;;
  *) echo "verdict: the last signoff line is not SIGNOFF PASS or SIGNOFF OPEN" >&2; exit 1 ;;
esac
