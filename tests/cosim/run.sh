#!/usr/bin/env bash
# Runs the logic through d_cosim in ngspice: bench cosim_reset of signoff/alpcap.toml (the deck
# tests/cases/cosim_reset.sp), run by `signoff sim` at tt. RST_N is low from time 0 to 2 ns, REF's
# first edge is at 3.4 ns and WIN_N is always high. The logic warm-starts (rtl/README.md): it reaches
# TRACK within 20 REF edges of the reset's release (the MASH hand-shake; tests/rtl/tb_alpcap_cosim.sv
# checks the same bound), turns ACQ off on its 48th hit there, and raises LOCK 16 hits later. So ACQ
# must fall within 1 ns after one of REF edges 49..68 (plus the logic's and buffers' delays, about
# 0.1 ns), and LOCK rise within 1 ns after the 16th REF edge after that one. The figures are read
# from the run's own ngspice log. A missing figure, an ngspice error or a missing tool fails.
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
def edge(k):               # REF's k-th rising edge (k = 1 at 3.4 ns)
    return 3.4e-9 + (k - 1) * 4e-9
def figure(name):
    m = re.search(r"^%s\s*=\s*([-+0-9.eE]+)" % name, log, re.M)
    return float(m.group(1)) if m else None
passed = failed = 0
if rc != 0 or not log:
    print("cosim: signoff sim failed (exit %d) or left no log at %s: FAIL" % (rc, path)); failed += 1
t_acq, t_lock = figure("t_acq_off"), figure("t_lock")
k_acq = None
if t_acq is None:
    print("cosim: ACQ off: no figure t_acq_off: FAIL"); failed += 1
else:
    ks = [k for k in range(49, 69) if 0 <= t_acq - edge(k) < 1e-9]
    ok = len(ks) == 1
    k_acq = ks[0] if ok else None
    print("cosim: ACQ off on one of REF edges 49..68: t_acq_off = %.3f ns (edge %s): %s"
          % (t_acq * 1e9, ks[0] if ok else "none", "ok" if ok else "FAIL"))
    passed += ok; failed += not ok
if t_lock is None:
    print("cosim: LOCK: no figure t_lock: FAIL"); failed += 1
elif k_acq is None:
    print("cosim: LOCK 16 REF edges after ACQ off: no ACQ edge to count from: FAIL"); failed += 1
else:
    ok = 0 <= t_lock - edge(k_acq + 16) < 1e-9
    print("cosim: LOCK 16 REF edges after ACQ off: t_lock = %.3f ns (edge %d at %.1f ns): %s"
          % (t_lock * 1e9, k_acq + 16, edge(k_acq + 16) * 1e9, "ok" if ok else "FAIL"))
    passed += ok; failed += not ok
print("cosim: %d passed, %d failed" % (passed, failed))
sys.exit(1 if failed else 0)
PY
