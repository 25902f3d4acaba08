#!/usr/bin/env bash
# Fails unless every row of the pending list is a part left out, a part not built or a budget not met.
# Accuracy checks (arcs, reference, the path and derate gates) may never wait there.
set -euo pipefail
list=${1:?usage: pending_accuracy.sh PENDING}
[ -r "$list" ] || { echo "pending: cannot read $list" >&2; exit 2; }
bad=$(grep -vE '^[[:space:]]*(#|$)' "$list" | awk '
  NF < 2 { print "no reason: " $0; next }
  $1 ~ /^ubage(-[a-z-]+)?:liberty:[^:]+\/present$/ { next }
  $1 ~ /^ubage-build:[^[:space:]]+$/ { next }
  $1 ~ /^ubage-budget:[^[:space:]]+$/ { next }
  { print $1 }
' || true)
if [ -n "$bad" ]; then
  echo "pending: rows that are not a left-out part, a part not built or a budget:" >&2
  echo "$bad" >&2
  exit 1
fi
