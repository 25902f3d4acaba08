#!/usr/bin/env bash
# Fails unless every row of the pending list is a part left out, a part not built or a budget not met.
# Accuracy checks (arcs, reference, the path and derate gates) may never wait there.
set -euo pipefail
list=${1:?usage: pending_accuracy.sh PENDING}
[ -r "$list" ] || { echo "pending: cannot read $list" >&2; exit 2; }

# ubage's own pending reader tells a left-out part from any other row, so this script and the Liberty writer
# take the same keys for one. UBAGE names another build of it.
ubage=${UBAGE:-$(cd "$(dirname "$0")/.." && pwd)/target/release/ubage}
[ -x "$ubage" ] || { echo "pending: $ubage is not built" >&2; exit 2; }
rows=$("$ubage" pending-rows "$list") || { echo "pending: ubage cannot read $list" >&2; exit 1; }

bad=$(printf '%s\n' "$rows" | awk '
  NF == 0 { next }
  NF != 2 { print "unread line from ubage: " $0; next }
  $1 == "present" { next }
  $1 == "other" && $2 ~ /^ubage-build:[^[:space:]]+$/ { next }
  $1 == "other" && $2 ~ /^ubage-budget:[^[:space:]]+$/ { next }
  $1 == "other" { print $2; next }
  { print "unread line from ubage: " $0 }
')
if [ -n "$bad" ]; then
  echo "pending: rows that are not a left-out part, a part not built or a budget:" >&2
  echo "$bad" >&2
  exit 1
fi
