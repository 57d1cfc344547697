#!/usr/bin/env bash
# Runs the logic's checks: Verilator's lint (-Wall) of the synthesisable logic, the self-checking
# Icarus benches, the planted bugs (tests/rtl/planted.sh) and those of pllsim's logic bench
# (tests/rtl/planted_pllsim.sh). Exits non-zero on any failure, on a
# missing tool, or when a bench does not print its closing 'N passed, N failed' line. A failing case
# listed in tests/rtl/misses.txt is printed as a listed miss and does not fail the run.
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root"
for tool in iverilog vvp make verilator patch; do
  command -v "$tool" >/dev/null || { echo "run.sh: $tool not found: FAIL"; exit 2; }
done
bad=0; total_p=0; total_f=0; total_m=0
if make -s -f rtl/Makefile lint; then echo "lint: verilator -Wall clean"; total_p=$((total_p + 1))
else echo "lint: verilator -Wall: FAIL"; bad=1; total_f=$((total_f + 1)); fi
make -s -f rtl/Makefile tests all || { echo "run.sh: build failed: FAIL"; exit 1; }
declare -A args=( [tb_alpcap_cosim]="+nint=16 +nfrac=0 +nint2=16 +nfrac2=131072 +coarse=2 +band=15 +ip=17 +ts=130 +tz=120 +fine=260" )
for tb in tb_mash111 tb_lockdet tb_alpcap_cosim tb_reset tb_nrange tb_alpcap_logic; do
  img=build/rtl/$tb.vvp
  [ -f "$img" ] || { echo "$tb: image missing: FAIL"; bad=1; continue; }
  out=$(vvp -N "$img" ${args[$tb]:-} 2>&1); rc=$?
  echo "$out" | grep -E '^(FAIL|NINT=)' || true
  line=$(echo "$out" | grep -E '^[0-9]+ passed, [0-9]+ failed$' | tail -1)
  if [ -z "$line" ]; then echo "$tb: no closing line (exit $rc): FAIL"; echo "$out" | tail -5; bad=1; continue; fi
  echo "$tb: $line"
  p=${line%% passed*}; f=${line#*, }; f=${f%% failed}
  total_p=$((total_p + p)); total_f=$((total_f + f))
  # Listed misses (tests/rtl/misses.txt): FAIL lines of this bench that start with a listed text.
  listed=0
  while IFS=$'\t' read -r mtb mtext mreason; do
    [ "$mtb" = "$tb" ] || continue
    if echo "$out" | grep -qF "FAIL: $mtext"; then
      listed=$((listed + 1)); total_m=$((total_m + 1)); echo "$tb: listed miss: $mtext ($mreason)"
    else
      echo "$tb: listed miss passes now: $mtext"
    fi
  done < <(grep -v '^#' tests/rtl/misses.txt | grep -v '^$')
  # The bench exits non-zero when any case fails; the run fails when a case outside the list fails.
  if [ "$f" -gt "$listed" ] || { [ "$rc" -ne 0 ] && [ "$f" -eq 0 ]; }; then bad=1; fi
done
if bash tests/rtl/planted.sh > build/rtl/planted.log 2>&1; then
  tail -1 build/rtl/planted.log; total_p=$((total_p + 1))
else
  cat build/rtl/planted.log; echo "planted: FAIL"; bad=1; total_f=$((total_f + 1))
fi
# pllsim's logic bench on copies with planted bugs (band search, trims: G9); a minute or two
if bash tests/rtl/planted_pllsim.sh > build/rtl/planted_pllsim.log 2>&1; then
  tail -1 build/rtl/planted_pllsim.log; total_p=$((total_p + 1))
else
  cat build/rtl/planted_pllsim.log; echo "planted_pllsim: FAIL"; bad=1; total_f=$((total_f + 1))
fi
echo "rtl: $total_p passed, $total_f failed ($total_m of them listed misses, tests/rtl/misses.txt)"
exit $bad
