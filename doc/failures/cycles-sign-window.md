# cycles: the correction's sign read in the wrong window at ff

What failed: bench cycles at ff (commit c1cccf8, merged blocks, 2026-12-20) printed correction_sign = 0
although the run corrected its error: the phase error went -216.3, -149.4, -93.2, -53.0, -11.8 ps over
the first five comparisons (DIV early, the detector's DN the wider pulse, VC pulled down by 10 mV at
DIV's first edge). The bench read VC's step over the first cycle from 0.1 ns before REF's first edge,
which came 216 ps after DIV's, so the "before" sample already lay inside the DN pulse, and the step
read +8.3 mV.

A second fault of the same run: DIV's first rise in the whole deck came at 3.879 ns, 256 ps before the
constant-VC run's 4.135 ns (the divider started one oscillator period ahead), so the first comparison
had DIV 216 ps early instead of 40 ps late: "started in lock with a small phase offset" did not hold at
ff. At tt and ss the two runs agreed (first errors 31.6 and 31.7 ps).

Fix: VC's step is read from just before the first comparison's first edge (REF's or DIV's) to just
before the second comparison's (benches/cycles/cycles.py); on the saved waveform of the ff run it reads
-1.71 mV, the sign that reduces the error (and the last three errors, 34.3 ps, are smaller
than the first), so the bench would print 1. Open: placing REF against the whole deck's own first DIV edge
(a divider that starts as the constant-VC run's does, or REF's phase set from a first pass of the whole
deck) — the rerun of cycles at ff (4c19f37, logic rebuilt from main 594974c) printed correction_sign = 1,
count_error = 0, VC step -1.71 mV, 44.58 ns in 850 s after a chgtol repeat (bench 923 s).
