# Model bench: over its budget of about 5 core-minutes a corner

What failed: the bench model on main's blocks (5f1cb70, with this branch's detector-deck fix) costs
more than the brief's "about 5 core-minutes a corner" (one ngspice thread; other workers running):

| run (signoff sim ... model, 2026-12-20) | lf | pumps | codes | osc | pfd_op | pfd | whole bench |
|---|---|---|---|---|---|---|---|
| tt, before (3 ps pfd deck, 92 ns; 2 ps osc deck) | 6 s | 8 s | 40 s | 160 s | 2 s | 393 s | about 10.5 min |
| ff, before (2 ps pfd deck, 92 ns; 2 ps osc deck) | 7 s | 12 s | 40 s | 156 s | 2 s | 629 s | about 14 min |
| tt, cb31546 | 5.9 s | 12.7 s | 33.4 s | 68.6 s | 1.9 s | 346.3 s | 511 s wall |
| ss, cb31546 | 1.3 s | 8.6 s | 18.9 s | 70.3 s | 1.0 s | 302.0 s | 446 s wall |
| ff, 36f1a3b | 10.2 s | 24.6 s | 61.3 s | 107.2 s | 1.3 s | 508.5 s | 742 s wall |

Cause: the detector deck (PFD 131 devices, window detector 149, three pumps and the bias 145 on
the real loads) needs a small largest step: 5 ps stopped it at REF's edges at tt (46 ns, and 54 ns
with 30 ps source edges) and at ff (2.02 ns), 3 ps is benches/wdet.sp's setting at tt and ss and
2 ps at ff. It costs about 4.3 s a simulated ns at tt and 6.8 at ff.

Attempts (scratch copies of the bench in build/probe.toml, at tt unless named):
1. Detector deck: 9 aligned cycles instead of 11 (one steady cycle a mode: the net charge of a
   steady cycle moves by up to 1e-16 C from one to the next at tt and ff alike, so a second one
   refined nothing) and 19 ladder offsets instead of 22: 76 ns instead of 92 (kept).
2. Detector deck at 5 ps and reltol 2e-3 (the loop deck's settings): stopped at tt (46 ns) and ff
   (2.0 ns); with 30 ps source edges too: tt 54 ns, ff 2.0 ns. At 3 ps with reltol 2e-3: 309 s
   against 325 s for the same 76 ns, 5 % less: not kept.
3. Oscillator deck at 5 ps and reltol 2e-3: 65 s instead of 160 s at tt, frequencies -0.01 to
   -0.7 % (the highest bands most), the loop deck's own settings: kept at tt and ss; at ff it
   stopped at 3.0 ns at a band-code change, so ff keeps 2 ps.

Still open: the bench costs about 8.5 (tt), 7.5 (ss) and 12.4 (ff) core-minutes. What
would cut it: a detector deck with fewer devices (the bias alone is 145) or one that holds a 5 ps
step; or the window ladder read from the wdet bench's own run instead of a second transient.
