# Bench agree: the whole deck stopped at 0.11 ns with main's new divider

What failed: `signoff sim signoff/alpcap.toml agree --corner tt` after merging main at 9a05c50 (the
TSPC divider): ngspice stopped the whole transistor deck at 0.106 ns, "Timestep too small ...
cause unrecorded". The same deck with the first-cut divider had run its 150 ns (708 s).

Cause: not found beyond what doc/failures/div-bench-timestep.md records for the divider's own bench
(steps larger than about 4 ps fail at a clock edge); the deck kept lock_tt's settings (VDD at its
value from t = 0, 5 ps largest step).

Fix: the supply ramps from 0 in 50 ps and the largest step is 4 ps (d_cosim's 20 ps delay stays
above it, doc/failures/rtl-cosim-smoke.md). A 3 ns try of the same deck so ran through the start
(16.7 s); lock_tt keeps its settings and is not mine to change: it may be checked with
the new divider.

At ff the same deck with the ramp and 4 ps stopped at 0.34 ns ("Timestep too small ... cause
unrecorded", `signoff sim ... agree --corner ff`, 2026-12-20, commit 150d921); a 2 ns try with a
2 ps largest step ran through (19 s). The deck now takes 2 ps at ff and 4 ps elsewhere; at ff it
then costs about 9.5 s a simulated ns.

Then with lock_tt's settings (chgtol 1e-16, xtrtol 7, code bits through 2 kohm, held start; branch
2026-12-21, the work merged at bf8a9c7, `signoff sim ... agree --corner ff`): the held pre-run at 5 ps stopped at
4.13 ns with reltol 2e-3 and, repeated at the default reltol, at 0.82 ns ("Timestep too small ...
cause unrecorded" both). At tt and ss the same deck ran at 5 ps. ff keeps 2 ps (agree_tmax in
benches/model/measure.py); the cause at 5 ps stays open.
