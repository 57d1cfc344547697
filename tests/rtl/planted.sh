#!/usr/bin/env bash
# Planted bugs in the logic: each tests/rtl/planted/NAME.patch (its first lines say it is a
# deliberate test bug) is applied to a COPY of the product file under build/rtl/planted/, never to
# the file itself, and the named bench must FAIL on the copy with the named check.
#   mash_negedge: rtl/mash111.sv clocked on DIV's falling edge; tb_mash111 must fail on
#                 "change only on DIV's rising edge" and on nothing else (every other check passes
#                 on such a copy, which is why the check was added).
#   fine_noreset: rtl/finetrim.sv with the fine code's reset removed; tb_reset (bench `reset`)
#                 must print unknown_outputs above 0.
#   seq_take_any: rtl/seq.sv takes any target N (G6's check removed); tb_nrange must fail on
#                 "M within 7..24 at every DIV edge".
# The planted bugs of pllsim's logic bench (band search, trims: G9) are tests/rtl/planted_pllsim.sh.
# Exits non-zero when a planted bug is not caught, or when anything can't run.
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root"
for tool in iverilog vvp patch; do
  command -v "$tool" >/dev/null || { echo "planted.sh: $tool not found: FAIL"; exit 2; }
done
out=build/rtl/planted
mkdir -p "$out"
bad=0

copy="$out/mash111_negedge.sv"
patch --quiet -o "$copy" rtl/mash111.sv tests/rtl/planted/mash_negedge.patch \
  || { echo "mash_negedge: patch does not apply: FAIL"; exit 1; }
cmp -s "$copy" rtl/mash111.sv && { echo "mash_negedge: the copy equals the product: FAIL"; exit 1; }
grep -q 'negedge clk or' "$copy" || { echo "mash_negedge: the copy is not clocked on the falling edge: FAIL"; exit 1; }
iverilog -g2012 -Wall -s tb_mash111 -o "$out/tb_mash111_negedge.vvp" tests/rtl/tb_mash111.sv "$copy" \
  || { echo "mash_negedge: build failed: FAIL"; exit 1; }
log=$(vvp -N "$out/tb_mash111_negedge.vvp" 2>&1); rc=$?
fails=$(echo "$log" | grep -c '^FAIL:')
edge=$(echo "$log" | grep -c "^FAIL: M and ACC1 change only on DIV's rising edge")
echo "$log" | grep -E '^(FAIL:|[0-9]+ passed)'
if [ "$rc" -ne 0 ] && [ "$edge" -eq 1 ] && [ "$fails" -eq 1 ]; then
  echo "mash_negedge: caught by the rising-edge check alone (exit $rc)"
else
  echo "mash_negedge: NOT caught as expected (exit $rc, $fails failing checks, rising-edge check $edge): FAIL"
  bad=$((bad + 1))
fi

copy="$out/finetrim_noreset.sv"
patch --quiet -o "$copy" rtl/finetrim.sv tests/rtl/planted/fine_noreset.patch \
  || { echo "fine_noreset: patch does not apply: FAIL"; exit 1; }
cmp -s "$copy" rtl/finetrim.sv && { echo "fine_noreset: the copy equals the product: FAIL"; exit 1; }
rtl="rtl/alpcap_logic.sv rtl/seq.sv rtl/bandsearch.sv rtl/trim.sv $copy rtl/lockdet.sv
     rtl/retrim.sv rtl/fcount.sv rtl/divcnt.sv rtl/mash111.sv rtl/sync2.sv rtl/rstsync.sv"
iverilog -g2012 -s tb_reset -o "$out/tb_reset_noreset.vvp" tests/rtl/tb_reset.sv tests/rtl/plant.sv $rtl \
  || { echo "fine_noreset: build failed: FAIL"; exit 1; }
log=$(vvp -N "$out/tb_reset_noreset.vvp" 2>&1)
n=$(echo "$log" | sed -n 's/^unknown_outputs = \([0-9]*\)$/\1/p')
echo "fine_noreset: unknown_outputs = ${n:-none}"
if [ -n "$n" ] && [ "$n" -gt 0 ]; then echo "fine_noreset: caught by the reset test"
else echo "fine_noreset: NOT caught: FAIL"; bad=$((bad + 1)); fi

copy="$out/seq_take_any.sv"
patch --quiet -o "$copy" rtl/seq.sv tests/rtl/planted/seq_take_any.patch \
  || { echo "seq_take_any: patch does not apply: FAIL"; exit 1; }
cmp -s "$copy" rtl/seq.sv && { echo "seq_take_any: the copy equals the product: FAIL"; exit 1; }
rtl="rtl/alpcap_logic.sv $copy rtl/bandsearch.sv rtl/trim.sv rtl/finetrim.sv rtl/lockdet.sv
     rtl/retrim.sv rtl/fcount.sv rtl/divcnt.sv rtl/mash111.sv rtl/sync2.sv rtl/rstsync.sv"
iverilog -g2012 -s tb_nrange -o "$out/tb_nrange_take_any.vvp" tests/rtl/tb_nrange.sv tests/rtl/plant.sv $rtl \
  || { echo "seq_take_any: build failed: FAIL"; exit 1; }
log=$(vvp -N "$out/tb_nrange_take_any.vvp" 2>&1); rc=$?
echo "$log" | grep -E '^[0-9]+ passed'
mline=$(echo "$log" | grep -c '^FAIL: M within 7..24 at every DIV edge')
if [ "$rc" -ne 0 ] && [ "$mline" -eq 1 ]; then echo "seq_take_any: caught by the M range check (exit $rc)"
else echo "seq_take_any: NOT caught (exit $rc, M range check $mline): FAIL"; bad=$((bad + 1)); fi
caught=$((3 - bad))
echo "planted: $caught of 3 caught"
exit $bad
