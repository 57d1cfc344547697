#!/usr/bin/env bash
# The fine trim's two walk rates (design review G3), set with pllsim: the logic bench's case "fine
# trim" run on copies of the logic whose rtl/finetrim.sv differs only in its rate constants, on two
# loops (lock-mode tail tau = Rz 10 Cz = 0.57 us = 143 REF cycles in both):
#   typed  tests/cases/loop_typed.txt, the bench's own loop: the null 16.5 codes above the mid code
#   wide   the same with -20 nA into VZ (the null 44 codes up, as settle's charge deck puts the
#          transistors' at tt: fine 300) and the integer windows widened to 40 / 200 ps so that the
#          static error before the walk (30 ps) still locks; written to build/fine_rates/loop_wide.txt
# The copies:
#   b0_4, b0_5, b0_6   the fast walk's first block 16, 32 (the product), 64 cycles, gears doubling
#                      it at each reversal or hold up to 512
#   fixed_32           32-cycle blocks for good (no gears)
#   slow_512           512-cycle blocks from the start (the first cut's rate)
# Each copy is Verilated and linked into its own pllsim under build/fine_rates/NAME (the product's
# build is not touched). Prints, for each: the first step after LOCK, the time from LOCK until the
# code stays within one code of the right code (the code nearest the null), the furthest overshoot
# past the null, and the codes over the last 40 us. A build or run that fails, or a missing figure, fails the script.
# Usage: bash tools/fine_rates.sh [NAME ...]     (about a minute a copy)
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
for tool in make verilator g++ python3 sed; do
  command -v "$tool" >/dev/null || { echo "fine_rates: $tool not found: FAIL"; exit 2; }
done
names=${*:-b0_4 b0_5 b0_6 fixed_32 slow_512}
bad=0
mkdir -p build/fine_rates
wide=build/fine_rates/loop_wide.txt
# -20 nA: q_lock_vz_c = (27.93 - 23.99) uA x 25 ps - 20 nA x 4 ns
sed -e 's/^pump leak_vz .*/pump leak_vz'"$(printf ' -2e-08%.0s' {1..13})"'/' \
    -e 's/^q_lock_vz_c .*/q_lock_vz_c 1.85e-17/' -e 's/^q_acq_vz_c .*/q_acq_vz_c 1.85e-17/' \
    -e 's/^win_int_narrow_s .*/win_int_narrow_s 40e-12/' -e 's/^win_int_wide_s .*/win_int_wide_s 200e-12/' \
    -e 's/^corner typed/corner typed_wide/' tests/cases/loop_typed.txt > "$wide"
[ "$(grep -c -e '-2e-08' -e '40e-12' -e '1.85e-17' "$wide")" -eq 5 ] || { echo "fine_rates: $wide not as intended: FAIL"; exit 1; }
for name in $names; do
  dir=$root/build/fine_rates/$name
  rm -rf "$dir"; mkdir -p "$dir/rtl" "$dir/wave"
  cp rtl/*.sv "$dir/rtl/"
  f=$dir/rtl/finetrim.sv
  case $name in
    b0_4) sed -i 's/localparam int         B0   = 5;/localparam int         B0   = 4;/' "$f" ;;
    b0_5) ;;
    b0_6) sed -i 's/localparam int         B0   = 5;/localparam int         B0   = 6;/' "$f" ;;
    fixed_32) sed -i 's/if (g != SLOW \&\& /if (1'"'"'b0 \&\& /' "$f" ;;
    slow_512) sed -i 's/assign g = fast ? gear : SLOW;/assign g = SLOW;/' "$f" ;;
    *) echo "fine_rates: unknown copy $name: FAIL"; bad=1; continue ;;
  esac
  if [ "$name" != b0_5 ] && cmp -s "$f" rtl/finetrim.sv; then
    echo "fine_rates: $name: the copy equals the product (the edit did not apply): FAIL"; bad=1; continue
  fi
  rtl=$(ls "$dir"/rtl/*.sv | grep -v alpcap_cosim.sv | tr '\n' ' ')
  if ! make -s -f model/Makefile OUT="$dir/model" RTL="$rtl" "$dir/model/pllsim" > "$dir/build.log" 2>&1; then
    tail -20 "$dir/build.log"; echo "fine_rates: $name: build failed: FAIL"; bad=1; continue
  fi
  for loop in typed wide; do
  lf=tests/cases/loop_typed.txt; [ $loop = wide ] && lf=$wide
  mkdir -p "$dir/wave_$loop"
  LOGIC_CASES=fine "$dir/model/pllsim" logic "$lf" "$dir/wave_$loop" > "$dir/logic_$loop.log" 2>&1
  python3 - "$name $loop" "$dir/logic_$loop.log" "$dir/wave_$loop/logic_fine.txt" <<'PY' || bad=1
import re, sys
name, logp, wavep = sys.argv[1:4]
log = open(logp).read()
m = re.search(r"\(null ([0-9.]+)\)", log)
if not m:
    print(f"{name}: no null in the bench's output: FAIL"); sys.exit(1)
null = float(m.group(1))
rows = []
for line in open(wavep):
    if line.startswith("#"): continue
    v = line.split()
    if len(v) < 15: print(f"{name}: truncated waveform line: FAIL"); sys.exit(1)
    rows.append((float(v[0]) * 1e-9, int(v[5]), int(v[13])))
if not rows:
    print(f"{name}: empty waveform: FAIL"); sys.exit(1)
T = 4e-9
tl = next((t for t, lk, _ in rows if lk), None)
if tl is None:
    print(f"{name}: no LOCK in the waveform: FAIL"); sys.exit(1)
after = [(t, f) for t, lk, f in rows if t >= tl]
f0 = after[0][1]
first = next(((t - tl) / T for t, f in after if f != f0), -1)
t_in = None
for t, f in after:
    if abs(f - round(null)) <= 1:
        if t_in is None: t_in = t
    else:
        t_in = None
sign = 1 if null > f0 else -1
over = max(0.0, max(sign * (f - null) for _, f in after))
tend = after[-1][0]
last = [f for t, f in after if t >= tend - 40e-6]
conv = f"{(t_in - tl) * 1e6:6.2f} us" if t_in is not None else "   never"
print(f"{name:14s} null {null:6.2f} (right code {round(null)})  first step {first:5.0f} cycles  within a code from {conv}  "
      f"overshoot {over:4.2f} codes  last 40 us {min(last)}..{max(last)}")
PY
  done
done
exit $bad
