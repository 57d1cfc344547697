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

Fix: `.options xtrtol=3` (with the lead's chgtol=1e-16 and abstol=1e-10), 100 ps largest step:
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
