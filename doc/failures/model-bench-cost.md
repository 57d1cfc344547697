# Model bench: over its budget of about 5 core-minutes a corner

What failed: the bench model on main's blocks (5f1cb70, with this branch's detector-deck fix) costs
more than its share of "about 5 core-minutes a corner" (one ngspice thread; other runs on the machine):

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

Second pass (2026-12-21, main ad78778's blocks, the work merged at d68d051; every run with seven to nine ngspice runs on
the 8-core machine, so seconds are about 1.5 to 2 times those of a quiet machine):

| run | lf | pumps | codes | osc | pfd_op | pfd | whole bench |
|---|---|---|---|---|---|---|---|
| ff, ad78778 as it was | 12.6 s | 25.2 s | 82.1 s | 242.5 s (2 ps, 47.5 ns) | 3.0 s | 1009.7 s (2 ps, 78 ns, 39592 points) | 1412 s |
| ff, trial m1 (uic kept) | 11.3 s | 27.2 s | 152.9 s (trial 2 below) | 148.6 s (3 ps) | 3.1 s | 484.5 s (3 ps, 57 ns, 19620 points) | 872 s |
| tt, trial m3 (3 ps) | 12.5 s | 22.2 s | 74.3 s | 117.2 s | 3.2 s | 413.4 s (3 ps, 57 ns, 19614 points) | 691 s |

Kept (benches/model/measure.py):
1. Detector deck: the ladder's cycles 1 ns instead of 2 (the windows are latched on REF's fall, 0.5 ns
   after pulses of at most 0.3 ns, and read on its rise), the first REF edge at 1 ns instead of 2:
   57 ns instead of 78. The narrow and wide windows and EARLY's offset read the same at ff
   (18 ps / 162.5 ps / 2.5 ps at tt in m3).
2. Detector deck: its bias and pumps start from an operating point with the .ic nodes held (and VDD,
   VC, VZ and ACQ in the .ic), not uic (cycles-start-kick.md); abstol 1e-10 as the loop decks. The
   aligned cycles' net charges then come out near zero (q_lock_vc -2e-17 C at tt, against
   -1.5e-16 C at ff with the kicked start, whose bias was still settling).
3. Detector deck's largest step 4 ps at tt and ss (at 4 ps with the default abstol it stopped at tt
   at 50.0 ns, "trouble with node vm3#branch", pump 3's meter at a REF edge of the ladder; trial m2),
   3 ps at ff (2 ps before; m1 ran at 3 ps).
4. Oscillator deck at ff: 3 ps instead of 2 ps (default reltol; its 48 frequencies moved by -0.38 to
   +0.04 % against the 2 ps run of ad78778, the divider's delay from 151.4 to 151.5 ps).

Tried and not kept:
1. Codes deck by continuation (each code bit's pin moved linearly from one listed code to the next
   over four DC points): every intermediate point still needed dynamic gmin stepping, 153 s against
   82 s at ff.
2. Oscillator deck's dwells at ff sized by a speed factor of 1.3 instead of 1.1 (every dwell read 1.35
   to 1.9 times the tt bound): 18 % shorter dwells, but the divider's delay, taken from the OUTN rise
   before each DIV rise and so dependent on the dwells' frequencies, moved from 151 to 140 ps (m1);
   not kept.
3. Fewer mode-change cycles in the detector deck (two instead of three): the charge of the third
   cycle after a switch differed from a steady cycle's by up to 3e-16 C at ff (kicked start), as large
   as the figure; not tried further.

The bench after this pass (commit 14d1a6f, `signoff sim signoff/alpcap.toml model --corner C`,
2026-12-21, seven to nine ngspice runs on the machine; schematic):

| corner | lf | pumps | codes | osc | pfd_op | pfd | whole bench | rows |
|---|---|---|---|---|---|---|---|---|
| tt | 14.7 s | 23.4 s | 84.9 s | 108.0 s | 2.4 s | 311.5 s (4 ps) | 587 s | lock_time 0.528 us, bw_lock 1.767..2.163 MHz, pm_lock 78.8 deg, pm_acq 59.1 deg, bw_acq 8.35..13.38 MHz |
| ss | 2.2 s | 19.0 s | 47.2 s | 153.7 s | 2.0 s | 290.2 s (4 ps) | 557 s | lock_time 0.584 us, bw_lock 2.034..2.481 MHz, pm_lock 81.5 deg, pm_acq 63.0 deg, bw_acq 9.26..15.52 MHz |
| ff | 10.4 s | 18.4 s | 79.8 s | 148.1 s | 3.0 s | 430.0 s (3 ps) | 728 s | lock_time 0.904 us, bw_lock 1.926..2.450 MHz, pm_lock 74.9 deg, pm_acq 52.6 deg, bw_acq 9.47..15.57 MHz |

The bench of ad78778 the same day took 1412 s at ff (23.5 minutes, against 13.8 in the CI table of
06c591f; pfd 1009.7 s) and 795 s at tt (pfd 545.7 s at 3 ps for 78 ns; run B_model_tt, with three to
five runs on the machine, fewer than beside 14d1a6f's) and 572 s at ss (pfd 376.7 s; B_model_ss,
three to five runs): 26 % less at tt, 3 % at ss (under a heavier load) and 48 % at ff; the detector
deck 43 / 23 / 57 % less. With the
CI run's load (1412 s against 828 s at ff) the bench would be about 5.8 / 5.5 / 7.1 minutes at tt /
ss / ff (an estimate from that one ratio, not a measurement).
Still open: ff is over 6 minutes. Its detector deck (430 s) runs at 3 ps: at 4 ps (with abstol
1e-10, from the held start) it stopped at 9.06 ns, "trouble with node ref", 60 ps after REF's third
edge (run F2_model_ff, commit 3cd2537, reverted);
the codes deck's gmin stepping (48 to 85 s) and the oscillator deck (108 to 154 s) are the next costs.
