#!/usr/bin/env bash
# Runs the logic through d_cosim in ngspice: bench cosim_reset of signoff/alpcap.toml (the deck
# tests/cases/cosim_reset.sp), run by `signoff sim` at tt. With RST_N low from time 0 and REF's first
# edge at 3.4 ns, ACQ must go off on the 48th REF edge and LOCK rise on the 64th, each within 1 ns of
# that edge (plus the logic's and buffers' delays, about 0.1 ns). The figures are read from the run's
# own ngspice log. A missing figure, an ngspice error or a missing tool fails.
# Closes with 'cosim: N passed, N failed'.
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root"
for tool in ngspice signoff python3; do
  command -v "$tool" >/dev/null || { echo "cosim: $tool not found: FAIL"; echo "cosim: 0 passed, 1 failed"; exit 2; }
done
make -s -f rtl/Makefile all >/dev/null || { echo "cosim: build failed: FAIL"; echo "cosim: 0 passed, 1 failed"; exit 1; }
signoff sim signoff/alpcap.toml cosim_reset --corner tt > build/cosim_reset.out 2>&1; rc=$?
log=build/signoff/alpcap.sim.cosim_reset/spec/cosim_reset/tt/run.log
python3 - "$rc" "$log" <<'PY'
import os, re, sys
rc, path = int(sys.argv[1]), sys.argv[2]
log = open(path).read() if os.path.exists(path) else ""
cases = [("t_acq_off", 3.4e-9 + 47 * 4e-9, "ACQ off on the 48th REF edge"),
         ("t_lock", 3.4e-9 + 63 * 4e-9, "LOCK on the 64th REF edge")]
passed = failed = 0
if rc != 0 or not log:
    print("cosim: signoff sim failed (exit %d) or left no log at %s: FAIL" % (rc, path)); failed += 1
for name, edge, what in cases:
    m = re.search(r"^%s\s*=\s*([-+0-9.eE]+)" % name, log, re.M)
    if not m:
        print("cosim: %s: no figure %s: FAIL" % (what, name)); failed += 1; continue
    t = float(m.group(1))
    ok = 0 <= t - edge < 1e-9
    print("cosim: %s: %s = %.3f ns (edge %.1f ns): %s" % (what, name, t * 1e9, edge * 1e9, "ok" if ok else "FAIL"))
    passed += ok; failed += not ok
print("cosim: %d passed, %d failed" % (passed, failed))
sys.exit(1 if failed else 0)
PY
