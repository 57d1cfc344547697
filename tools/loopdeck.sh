#!/usr/bin/env bash
# Writes a copy of the typical-corner loop deck (benches/lock_tt.sp) in which the named blocks are
# their behavioural stand-ins from spice/behav/, for closing the loop block by block.
# Usage: tools/loopdeck.sh OUT.sp [BLOCK ...]      (no block: the whole transistor loop)
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=$1; shift
cp "$root/benches/lock_tt.sp" "$out.tmp"
sed -i "1s/.*/* loop deck with behavioural stand-ins for: ${*:-none} (tools\/loopdeck.sh)/" "$out.tmp"
for block in "$@"; do
  [ -f "$root/spice/behav/$block.sp" ] || { echo "loopdeck: no stand-in for $block" >&2; exit 2; }
  sed -i "s#^\.include \.\./spice/$block\.sp#.include $root/spice/behav/$block.sp#" "$out.tmp"
done
sed -i "s#^\.include \.\./spice/#.include $root/spice/#; s#^\.include \([a-z_]*\.inc\)#.include $root/benches/\1#" "$out.tmp"
mv "$out.tmp" "$out"
