#!/usr/bin/env bash
# Extracts named standard cells from the ASAP7 kit netlist for a bench's .include:
# each cell's .subckt and its parasitic PM_<cell>% subcircuits; M devices become N devices (OSDI),
# W= is dropped (BSIM-CMG sizes by nfin), and the layout $-comments are removed.
# Usage: tools/kitcells.sh KIT_NETLIST OUT.sp CELL [CELL ...]   (fails if a cell is not found)
set -euo pipefail
[ $# -ge 3 ] || { echo "usage: $0 KIT_NETLIST OUT.sp CELL..." >&2; exit 2; }
net=$1; out=$2; shift 2
[ -r "$net" ] || { echo "kitcells: cannot read $net" >&2; exit 1; }
tmp=$(mktemp)
{
  echo "* Kit cells extracted from $net by tools/kitcells.sh: $*"
  for cell in "$@"; do
    n=$(awk -v c="$cell" 'BEGIN{IGNORECASE=1} $1==".subckt" && ($2==c || index($2, "PM_" c "%")==1) {n++} END{print n+0}' "$net")
    [ "$n" -ge 1 ] && awk -v c="$cell" 'BEGIN{IGNORECASE=1} $1==".subckt" && $2==c {f=1} END{exit !f}' "$net" \
      || { echo "kitcells: cell $cell not found in $net" >&2; rm -f "$tmp"; exit 1; }
    awk -v c="$cell" '
      BEGIN { IGNORECASE = 1 }
      $1 == ".subckt" && ($2 == c || index($2, "PM_" c "%") == 1) { on = 1 }
      on {
        line = $0
        sub(/[ \t]+\$.*$/, "", line)                 # layout comments ($X=, $w=, ...)
        if (line ~ /^[mM]/) {                         # transistor: N prefix, no W=
          line = "N" line
          gsub(/[ \t][wW]=[^ \t]+/, "", line)
        }
        if (line ~ /^\+[ \t]*$/ || line ~ /^\*/ || line ~ /^[ \t]*$/) { }  # drop empty lines
        else print line
      }
      on && tolower($1) == ".ends" { on = 0 }
    ' "$net"
  done
} > "$tmp"
mv "$tmp" "$out"
echo "kitcells: wrote $out ($(grep -ci '^\.subckt' "$out") subcircuits)"
