#!/usr/bin/env bash
# Output 10-90 % transition of BUFx8 at 2.88 fF and 46.08 fF, on the netlist that `make build` wrote
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
netlist="$root/build/netlists/tt/BUFx8_ASAP7_75t_R.sp"
[ -f "$netlist" ] || { echo "probe: $netlist is missing; run make build first" >&2; exit 1; }
run=$(mktemp -d)
trap 'rm -rf "$run"' EXIT
printf 'set num_threads=1\nosdi %s\n' "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi" > "$run/.spiceinit"
sed -e "s|{models}|$PDK_ROOT/asap7/models/ngspice/7nm_TT.pm|" -e "s|{netlist}|$netlist|" \
  "$root/tests/cases/probe_bufx8_stress.sp" > "$run/deck.sp"
cd "$run"
ngspice -b deck.sp > log.txt 2>&1 || { tail -20 log.txt >&2; exit 1; }
grep '^load ' log.txt
