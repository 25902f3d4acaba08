#!/usr/bin/env bash
# Maps tests/cases/mapping.v onto each Liberty given and passes when only that library's cells are used and
# Yosys proves the mapped netlist equal to the design
set -euo pipefail

[ $# -gt 0 ] || { echo "usage: mapping.sh LIB..." >&2; exit 2; }
for tool in yosys yosys-config; do
  command -v "$tool" >/dev/null || { echo "mapping: $tool is not installed" >&2; exit 2; }
done
abc="$(yosys-config --bindir)/yosys-abc"
[ -x "$abc" ] || { echo "mapping: $abc is not installed" >&2; exit 2; }
design="$(cd "$(dirname "$0")" && pwd)/cases/mapping.v"
[ -r "$design" ] || { echo "mapping: cannot read $design" >&2; exit 2; }
work=${MAPPING_DIR:-build/mapping}

# ABC's warnings, errors and skipped cells, in its own words
# ABC does not print Yosys's "Warning:" form. Its lines come prefixed with "ABC: " in the Yosys log and bare in
# the log of its own read. Apart from its echo of commands and its count of cells read, a line counts when it
# starts with the name of an ABC function (Scl_LibertyReadGenlib(), Mio_ParseFormula()) or holds any of the
# words warning, error, cannot, fail, skipped and assuming in any case. The design is combinational, so ABC
# warns that the network is combinational on every run, and that one line is not counted. A missing gate
# already has a reason of its own.
abc_complaints() {
  { sed -n 's/^ABC: //p' "$1"; cat "$2"; } 2>/dev/null \
    | sed 's/[[:space:]]*$//' \
    | grep -vE '^(\+ |abc [0-9]+> |======== ABC command line |Library ".*" has [0-9]+ cells \()' \
    | grep -iE '^[a-z_][a-z0-9_]*\(\)|warning|error|cannot|fail|skipped|assuming' \
    | grep -vxF 'Warning: The network is combinational (run "fraig" or "fraig_sweep").' \
    | grep -vE 'cannot detect the .* gate|cannot be used' \
    | sort -u
}

# one library
check() {
  local lib=$1 out=$2
  local reasons=() cells="" status line name number count total path

  if [ ! -f "$lib" ] || [ ! -r "$lib" ]; then
    echo "mapping: $lib: FAIL: cannot read the Liberty file"
    return 1
  fi
  rm -rf "$out"
  mkdir -p "$out"

  # Yosys shows no ABC output when ABC crashes, and ABC crashes on a library with no inverter, buffer or
  # two-input gate, so ABC reads the library alone first to name the reason. It reads it by the absolute
  # path that Yosys passes, so that its lines and those in the Yosys log are the same.
  status=0
  path="$(cd "$(dirname "$lib")" && pwd)/$(basename "$lib")"
  ("$abc" -c "read_lib -w \"$path\""; exit $?) > "$out/abc_library.log" 2>&1 || status=$?
  [ "$status" -eq 0 ] || reasons+=("ABC's Liberty reader exits $status")
  grep -qE '^Library ".*" has [0-9]+ cells' "$out/abc_library.log" || reasons+=("ABC cannot read the library")
  while IFS= read -r line; do
    name=${line#*cannot detect the }
    name=${name% gate.}
    name=${name//, and /, or }
    [ "$name" = invertor ] && name=inverter
    reasons+=("no $name in the library (ABC)")
  done < <(grep -E 'cannot detect the .* gate' "$out/abc_library.log" || true)
  while IFS= read -r line; do
    reasons+=("$line (ABC)")
  done < <(grep -E 'cannot be used' "$out/abc_library.log" || true)

  # The merged-SCL cache under the temp directory is shared between runs, so it is turned off and ABC reads
  # the Liberty itself, as in the check above.
  status=0
  yosys -q -l "$out/yosys.log" -p "libcache -scl -disable; read_liberty -lib \"$lib\"; read_verilog \"$design\";
    synth -top mapping; abc -liberty \"$lib\"; opt_clean; tee -q -o \"$out/stat.json\" stat -json -liberty \"$lib\";
    stat -liberty \"$lib\"; write_verilog -noattr \"$out/mapping.v\"" > "$out/yosys.out" 2>&1 || status=$?
  if [ ! -s "$out/yosys.log" ]; then
    reasons+=("no Yosys log")
  elif [ "$status" -ne 0 ]; then
    line=$(grep -m 1 '^ERROR:' "$out/yosys.log" || true)
    reasons+=("yosys exits $status (${line:-no ERROR line in the log})")
  fi
  while IFS= read -r line; do
    reasons+=("Yosys $line")
  done < <(grep -E '^Warning:' "$out/yosys.log" 2>/dev/null | sort -u || true)
  while IFS= read -r line; do
    reasons+=("$line (Yosys stat)")
  done < <(grep -oE 'Area for cell type .* is unknown' "$out/yosys.log" 2>/dev/null | sort -u || true)
  while IFS= read -r line; do
    reasons+=("ABC $line")
  done < <(abc_complaints "$out/yosys.log" "$out/abc_library.log" || true)

  # cells used
  if [ "$status" -eq 0 ] && [ -s "$out/yosys.log" ]; then
    if [ ! -s "$out/mapping.v" ]; then
      reasons+=("no mapped netlist")
    fi
    if [ ! -s "$out/stat.json" ]; then
      reasons+=("no cell counts from stat")
    else
      total=$(awk '/"num_cells":/ { gsub(/[^0-9]/, "", $2); print $2; exit }' "$out/stat.json")
      awk '/"num_cells_by_type":/ { inside = 1; next }
           inside && /}/ { exit }
           inside { gsub(/[",:]/, ""); print $1, $2 }' "$out/stat.json" > "$out/cells.txt"
      count=0
      while read -r name number; do
        count=$((count + number))
        cells+="${cells:+, }$name $number"
        case "$name" in
          '$'*) reasons+=("internal cell $name left") ;;
          *) grep -qE "^[[:space:]]*cell[[:space:]]*\(\"?$name\"?[[:space:]]*\)" "$lib" \
               || reasons+=("cell $name is not in the library") ;;
        esac
      done < "$out/cells.txt"
      if [ -z "$total" ] || [ "$total" -ne "$count" ]; then
        reasons+=("cannot parse the cell counts in $out/stat.json")
      elif [ "$total" -eq 0 ]; then
        reasons+=("no cells mapped")
      fi
      cells="$total cells (${cells:-none})"
    fi
  fi

  # equivalence proof
  # Without -lib, read_liberty builds every cell from its function, and sat stops on any cell it has no
  # model for. ABC mapped with these same functions, so a wrong function in the library passes the proof.
  if [ ! -s "$out/mapping.v" ]; then
    reasons+=("equivalence proof not run")
  else
    status=0
    yosys -q -l "$out/proof.log" -p "read_verilog \"$design\"; proc; rename mapping gold;
      read_liberty \"$lib\"; read_verilog \"$out/mapping.v\"; rename mapping gate;
      miter -equiv -flatten -make_outputs gold gate miter; hierarchy -top miter;
      sat -verify -prove trigger 0 -show-ports miter" > "$out/proof.out" 2>&1 || status=$?
    if grep -q 'SAT proof finished - model found: FAIL!' "$out/proof.log" 2>/dev/null; then
      line=$(awk '/model found: FAIL!/ { table = 1 }
        table && NF == 4 && $1 ~ /^\\/ {
          name = substr($1, 2)
          if (name ~ /^in_/) inputs = inputs " " substr(name, 4) "=" $4
          else if (name ~ /^gold_/) { gold[substr(name, 6)] = $4; order[++count] = substr(name, 6) }
          else if (name ~ /^gate_/) gate[substr(name, 6)] = $4
        }
        END {
          for (i = 1; i <= count; i++) if (gold[order[i]] != gate[order[i]]) outputs = outputs " " order[i]
          if (outputs != "") print " at" outputs " for" inputs
        }' "$out/proof.log")
      reasons+=("equivalence proof fails, the mapped netlist differs from mapping.v$line")
    elif [ "$status" -ne 0 ]; then
      line=$(grep -m 1 '^ERROR:' "$out/proof.log" 2>/dev/null || true)
      reasons+=("equivalence proof: yosys exits $status (${line:-no ERROR line in the log})")
    elif ! grep -q 'SAT proof finished - no model found: SUCCESS!' "$out/proof.log" 2>/dev/null; then
      reasons+=("equivalence proof undecided, no SUCCESS line in $out/proof.log")
    else
      cells+="${cells:+, }proved equal to mapping.v"
    fi
    while IFS= read -r line; do
      reasons+=("Yosys $line (proof)")
    done < <(grep -E '^Warning:' "$out/proof.log" 2>/dev/null | sort -u || true)
  fi

  if [ ${#reasons[@]} -eq 0 ]; then
    echo "mapping: $lib: PASS: $cells"
    return 0
  fi
  line=$(printf '%s; ' "${reasons[@]}")
  echo "mapping: $lib: FAIL: ${line%; }${cells:+; $cells}"
  return 1
}

failed=0
index=0
for lib in "$@"; do
  index=$((index + 1))
  check "$lib" "$work/$index-$(basename "$lib" .lib)" || failed=$((failed + 1))
done
echo "mapping: $((index - failed)) of $index libraries pass, logs in $work"
[ "$failed" -eq 0 ]
