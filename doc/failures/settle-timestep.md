# settle: the loop deck with XSPICE devices crawls, and a looser step stops it

What failed (bench settle, benches/settle/settle.py, case int at tt, first-cut blocks as on main at
665c7c1, 60 ns runs, 2026-12-20):
- With the XSPICE devices in the deck (d_osc, d_cosim, bridges) ngspice says "Reducing trtol to 1
  for xspice 'A' devices": the truncation-error control runs seven times tighter than the default, and
  the run took 31.9 s for 60 ns (2747 points; 20 ns of it the idle start).
- `.options xtrtol=7` (the default trtol): "Timestep too small; time = 23.82 ns ... cause unrecorded"
  at DIV's first edge into the detector. xtrtol=3 with reltol=2e-3: the same stop, same place.

Cause: the detector's and window detector's picosecond edges need the tight error control where DIV's
and REF's edges arrive; between the edges the deck is quiet, and there trtol = 1 only costs steps.
The stop itself is not pinned down further ("cause unrecorded" at a DIV edge from the dac_bridge).

Fix: `.options xtrtol=3` (with lock_tt's chgtol=1e-16 and abstol=1e-10), 100 ps largest step:
16.9 s for the same 60 ns (1943 points), DIV's edges within 0.35 ps and VC within 0.05 mV of the
xtrtol=1 run; xtrtol=2 gave 24.5 s (0.29 ps), xtrtol=5 17.0 s (1.0 ps), reltol=2e-3 alone 21.5 s
(0.31 ps). Open: whether xtrtol=3 holds at ss and ff (the bench fails, never passes, if it stops).

Later (same day): xtrtol=3 stopped the fractional case at tt at 788 ns (settle-dosc-rounding-stop.md)
and every ff start at 0.994 ns, during power-up, with "cause unrecorded"; the ff stop stayed with the
window detector's outputs off the logic's bridges, with the d_osc fed a fixed VC and with the d_osc
removed, so it is the transistor blocks' power-up under the looser error control. At ff the first 40 ns
ran with xtrtol=1 (17.1 s, 1689 points), with xtrtol=3 and a 20 ps largest step (19.9 s), and with
xtrtol=2 (13.9 s, 1370 points). The bench now runs xtrtol=2 (100 ps largest step) and repeats a run
that stops with "cause unrecorded" with xtrtol=1, then with xtrtol=1 and 97 ps; it prints the repeats
(CASE_retries). Cost at tt: xtrtol=2 took 24.5 s for the 60 ns trial, 1.45 times xtrtol=3.

On the merged blocks (c420c56) the integer case at tt ran 1137.5 ns in 977 s (48097 points, xtrtol=2,
no repeat), 0.86 s a simulated ns, with 13 d_cosim time reversals (settle-cosim-time-reversal.md).

Third pass (blocks of main 5f1cb70, the work merged at b07f5ac: rebuilt PFD and window detector, 2026-12-20): the loop deck
now starts from the rest deck's .ic (no power-up) with the d_osc at half rate. A 60 ns copy of case
int's deck at tt (run folder of `signoff sim signoff/alpcap.toml settle --corner tt` with
SETTLE_TSTOP=60e-9, copied in a scratch folder, not kept; one other run beside it):
| options (abstol 1e-10 chgtol 1e-16 in all) | largest step | result | points (acc./rej.) | wall |
|---|---|---|---|---|
| xtrtol=2 (the bench's) | 100 ps | 60 ns | 4245 / 1728 | 114 s |
| xtrtol=2, method=gear | 100 ps | 60 ns | 5416 / 1988 | 110 s |
| xtrtol=7 (XSPICE's default), reltol=2e-3 | 100 ps | stopped at 0.75 ns, cause unrecorded | - | - |
| same, method=gear | 100 ps | stopped at 0.71 ns | - | - |
| xtrtol=2, reltol=2e-3 | 100 ps | stopped at 4.89 ns | - | - |
So the start from rest did not make the looser settings hold: they stop at the first edges, not at
power-up. The deck spends about 300 time points a reference cycle while acquiring (about 140 around
REF's rise, where the detector and pumps switch, 100 around its fall, where the window detector's
latches switch, one every 60 ps between), at about 19 ms a point: 1.9 s a simulated ns (the previous
blocks: 250 a cycle). The bench keeps xtrtol=2 at 100 ps; what it can still cut is simulated time
(the pause at LOCK: settle.py's docstring).

Fourth pass (blocks of main 7c5f8bc, 2026-12-21): a 60 ns copy of case int at tt with chgtol 3e-16,
1e-15 (trap or gear) or the default stopped before 0.8 ns, with chgtol 1e-16 and reltol 2e-3 at the
first comparison (4.91 ns), and with 1e-16 for 2 ns and 1e-15 after (changed in the control section)
also at 4.91 ns; chgtol 1e-16 stays in every setting of SOLVER (doc/failures/loop-benches-chgtol.md).
