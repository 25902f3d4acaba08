#!/usr/bin/env bash
# Reads each SDC given in OpenSTA with the Liberty files given, and fails on any warning or error
set -euo pipefail

usage() {
  echo "usage: read_all.sh -l LIB [-l LIB]... [-d VERILOG -t TOP] SDC..." >&2
  exit 2
}

libraries=()
design=""
top=""
while getopts "l:d:t:" option; do
  case "$option" in
    l) libraries+=("$OPTARG") ;;
    d) design=$OPTARG ;;
    t) top=$OPTARG ;;
    *) usage ;;
  esac
done
shift $((OPTIND - 1))
[ $# -gt 0 ] && [ ${#libraries[@]} -gt 0 ] || usage
{ [ -n "$design" ] && [ -n "$top" ]; } || { [ -z "$design" ] && [ -z "$top" ]; } || usage

command -v sta >/dev/null || { echo "read_all: sta (OpenSTA) is not installed" >&2; exit 1; }
script="$(cd "$(dirname "$0")/.." && pwd)/tcl/read_all.tcl"
[ -r "$script" ] || { echo "read_all: cannot read $script" >&2; exit 1; }

work=$(mktemp -d "${TMPDIR:-/tmp}/read_all.XXXXXX")
trap 'rm -rf "$work"' EXIT

word() {
  printf '{%s}' "$(realpath -m "$1")"
}

# Paths go to Tcl in braces, so braces and backslashes are refused rather than escaped.
missing=0
for file in "${libraries[@]}" ${design:+"$design"} "$@"; do
  case "$file" in
    *[{}\\]*)
      echo "read_all: $file: FAIL: a path with braces or backslashes cannot be passed to OpenSTA"
      missing=1
      continue ;;
  esac
  if [ ! -f "$file" ] || [ ! -r "$file" ]; then
    echo "read_all: $file: FAIL: cannot read the file"
    missing=1
  fi
done
[ "$missing" -eq 0 ] || exit 1
case "$top" in
  *[!A-Za-z0-9_]*) echo "read_all: $top: FAIL: not a plain module name"; exit 1 ;;
esac

# With no design given, a module of one wire is linked, because our SDC files name no port or instance.
if [ -z "$design" ]; then
  design="$work/read_all.v"
  top=read_all
  printf 'module read_all (in, out);\n  input in;\n  output out;\n  assign out = in;\nendmodule\n' > "$design"
fi

failed=0
for sdc in "$@"; do
  {
    printf 'set libraries [list'
    for library in "${libraries[@]}"; do
      printf ' %s' "$(word "$library")"
    done
    printf ']\nset design %s\nset top {%s}\nset sdc %s\nsource %s\n' \
      "$(word "$design")" "$top" "$(word "$sdc")" "$(word "$script")"
  } > "$work/run.tcl"

  status=0
  (cd "$work" && sta -no_init -no_splash -exit run.tcl) > "$work/out.txt" 2>&1 || status=$?
  expected="read_all: read $(realpath -m "$sdc")"
  if [ "$status" -eq 0 ] && [ "$(cat "$work/out.txt")" = "$expected" ]; then
    echo "read_all: $sdc: PASS"
    continue
  fi
  failed=$((failed + 1))
  echo "read_all: $sdc: FAIL: sta exits $status and prints:"
  grep -v -x -F "$expected" "$work/out.txt" | sed 's/^/  /' || true
done
echo "read_all: $(( $# - failed )) of $# SDC files read cleanly"
[ "$failed" -eq 0 ]
