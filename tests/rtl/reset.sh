#!/usr/bin/env bash
# Bench `reset` (signoff/alpcap.toml): the whole logic's reset test in Icarus (tests/rtl/tb_reset.sv).
# Builds the image from rtl/ and tests/rtl/ in $SIGNOFF_DIR (or build/rtl/reset when run outside signoff),
# runs it, and passes on its figure "unknown_outputs = N". Exits non-zero when a tool is missing,
# the build fails, or the run ends without the figure (a check that can't run fails).
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root"
dir=${SIGNOFF_DIR:-$root/build/rtl/reset}
mkdir -p "$dir"
for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "reset.sh: $tool not found" >&2; exit 2; }
done
rtl="rtl/alpcap_logic.sv rtl/seq.sv rtl/bandsearch.sv rtl/trim.sv rtl/finetrim.sv rtl/retrim.sv rtl/lockdet.sv
     rtl/fcount.sv rtl/divcnt.sv rtl/mash111.sv rtl/sync2.sv rtl/rstsync.sv"
iverilog -g2012 -Wall -s tb_reset -o "$dir/tb_reset.vvp" tests/rtl/tb_reset.sv tests/rtl/plant.sv $rtl \
  > "$dir/build.log" 2>&1 || { cat "$dir/build.log" >&2; echo "reset.sh: build failed" >&2; exit 1; }
vvp -N "$dir/tb_reset.vvp" > "$dir/reset.log" 2>&1
rc=$?
cat "$dir/reset.log"
grep -Eq '^unknown_outputs = [0-9]+$' "$dir/reset.log" || { echo "reset.sh: no figure (exit $rc)" >&2; exit 1; }
[ "$rc" -eq 0 ] || { echo "reset.sh: vvp exit $rc" >&2; exit 1; }
exit 0
