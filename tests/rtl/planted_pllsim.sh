#!/usr/bin/env bash
# Planted bugs for pllsim's logic bench (bench `logic`, design review G9): each
# tests/rtl/planted/NAME.patch (its first lines say it is a deliberate test bug) is applied to a COPY
# of rtl/ under build/planted_pllsim/NAME/ (never to the product's files), that copy is Verilated and
# linked into its own pllsim there, and the bench's bring-up cases (LOGIC_CASES=bringup) run on the
# typed loop the bench `logic` runs (tests/cases/loop_typed.txt). Each must be caught by the exact
# codes check of its kind and end with failures above 0:
#   band_ignores        rtl/bandsearch.sv answers coarse 0 / band 16 whatever it counted:
#                       caught by "FAIL: coarse ... band ..., the rules' answer ..."
#   trim_keeps_nothing  rtl/trim.sv keeps no trial bit (Ip 16, TZ = TS = 0x80 stay):
#                       caught by "FAIL: N = 16: codes ..."
# Exits non-zero when a planted bug is not caught, or when anything can't run (a missing tool, a
# patch that does not apply or leaves the copy equal, a failed build, no closing line).
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root"
for tool in patch make verilator g++; do
  command -v "$tool" >/dev/null || { echo "planted_pllsim: $tool not found: FAIL"; exit 2; }
done
[ -f tests/cases/loop_typed.txt ] || { echo "planted_pllsim: tests/cases/loop_typed.txt missing: FAIL"; exit 2; }
bad=0; caught=0
run() {   # name, product file, text of the check that must fail
  local name=$1 file=$2 text=$3 dir=$root/build/planted_pllsim/$1
  rm -rf "$dir"; mkdir -p "$dir/rtl" "$dir/wave"
  cp rtl/*.sv "$dir/rtl/"
  local copy=$dir/rtl/$(basename "$file")
  patch --quiet -o "$copy.new" "$file" "tests/rtl/planted/$name.patch" \
    || { echo "$name: patch does not apply: FAIL"; bad=$((bad + 1)); return; }
  mv "$copy.new" "$copy"
  cmp -s "$copy" "$file" && { echo "$name: the copy equals the product: FAIL"; bad=$((bad + 1)); return; }
  local rtl
  rtl=$(ls "$dir"/rtl/*.sv | grep -v alpcap_cosim.sv | tr '\n' ' ')
  if ! make -s -f model/Makefile OUT="$dir/model" RTL="$rtl" "$dir/model/pllsim" > "$dir/build.log" 2>&1; then
    tail -20 "$dir/build.log"; echo "$name: build failed: FAIL"; bad=$((bad + 1)); return
  fi
  LOGIC_CASES=bringup "$dir/model/pllsim" logic tests/cases/loop_typed.txt "$dir/wave" > "$dir/logic.log" 2>&1
  local rc=$? f hit
  f=$(sed -n 's/^failures = \([0-9]*\)$/\1/p' "$dir/logic.log")
  hit=$(grep -c -F "FAIL: $text" "$dir/logic.log")
  grep -E '^  FAIL' "$dir/logic.log" | head -5
  if [ -z "$f" ]; then
    echo "$name: the bench ended without its closing line (exit $rc): FAIL"; bad=$((bad + 1))
  elif [ "$f" -gt 0 ] && [ "$hit" -ge 1 ]; then
    echo "$name: caught ($f failing checks, the exact codes check among them)"; caught=$((caught + 1))
  else
    echo "$name: NOT caught as expected ($f failing checks, exact codes check $hit): FAIL"; bad=$((bad + 1))
  fi
}
run band_ignores rtl/bandsearch.sv "coarse "
run trim_keeps_nothing rtl/trim.sv "N = 16: codes "
echo "planted_pllsim: $caught of 2 caught"
exit $bad
