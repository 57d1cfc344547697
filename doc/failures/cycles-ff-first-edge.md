# cycles: the whole deck stopped at REF's first edge at ff

What failed: bench cycles at ff (commit a890571, 2026-12-20, first-cut blocks as on main at 665c7c1):
the whole transistor deck (lock_tt's settings: trap, 5 ps largest step, abstol 1e-10 from
benches/logic_cosim.inc) stopped at 3.804 ns, at REF's first edge (DIV's first rise at 3.836 ns), with
"Timestep too small; time = 3.80398e-09, timestep = 6.25e-24: cause unrecorded", after 29 s.

Cause: not pinned down. "cause unrecorded" means no node was named for the failed steps; the stop comes
where REF's edge reaches both the detector's transistors and the logic's adc_bridge (an event into
d_cosim), as the settle deck's stops and the first loop decks' stops near the first edges did.

Fix: `.options chgtol=1e-16` (as the settle deck): the same deck then ran past the edge to 5 ns (a
5 ns trial in a copy of the run folder). Whether it holds at every corner is checked by the bench's own
runs, which fail on any stop.

Price: chgtol=1e-16 doubled the whole deck's time points at tt (22017 against 10527 for the same
44.5 ns; 475 s against 212 s). The bench therefore runs lock_tt's settings first and repeats the run
with chgtol=1e-16 only after a "cause unrecorded" stop (printed as cycles_retries).

Later: on the merged blocks the whole deck stopped at tt at 0.49 ns (5 ps, no chgtol), and the repeat
with chgtol=1e-16 took 792 s for 44.2 ns (17.9 s a ns). The stops were found at the TSPC divider's
first cell and a 4 ps largest step to pass them at 5.5 s a ns (loop-tspc-timestep.md); the bench now
runs 4 ps first and keeps chgtol=1e-16 as the repeat.

Third pass (commit eff9d6d, 160-device divider, the whole deck started from the rest deck and the
running snapshot, 4 ps, 2026-12-20): at ff the whole deck stopped at 22.0 ns ("cause unrecorded",
mid-run, in the sixth reference cycle, not at power-up); the chgtol = 1e-16 repeat ran the 42.15 ns in
1079.2 s (bench 1164.7 s against 438 and 454 s at tt and ss, which ran without a stop):
count_error = 0, correction_sign = 1. The stop's node was not traced (no time left in the pass).

Fourth pass (blocks of main ad78778, 2026-12-21, ff, band 21 at coarse 0, VC0 0.3625 V; eight to
nine runs on the 8-core machine). The deck of the third pass stopped again; the stop moved with every
change to the deck or its options, and each run's stop repeated where it was:

| run | start of the whole deck | options beyond trap, 4 ps, abstol 1e-10 | stopped at |
|---|---|---|---|
| cyc_ff_a | uic, .ic of the xtop nodes | none (trtol 1 with XSPICE) | 18.007 ns, 62 ps after REF's 5th source edge |
| cyc_ff_a repeat | as a | xtrtol 7 | 25.985 ns, 40 ps after REF's 7th |
| cyc_ff_b | uic, the top's nets added to .ic | none | 22.006 ns, 61 ps after REF's 6th |
| cyc_ff_c | held operating point (no uic), LEAD 1 ns | xtrtol 7 | 5.016 ns, "trouble with node xtop.xpfd.rb1" (REF's first inverter in the PFD) |
| t1 | as c | xtrtol 7, xmu 0.4 (damped trapezoid) | 28.978 ns, 33 ps after REF's 8th |
| t2 | as c | xtrtol 7, chgtol 1e-16, 5 ps | 2.470 ns, at the divider's TSPC cell (xdiv.xtc) |
| t3 | as c | xtrtol 7, chgtol 1e-16 | ran the 41.1 ns: 14043 points (3598 rejected), 771 s; counts 16 in all ten periods, phase error 37.5 ps falling to -2.8 ps |

(t1 to t3 are copies of cyc_ff_c's deck run with ngspice -b in a scratch folder (not kept) to choose the options; the bench's own
runs are in the report of the branch.) In every run without chgtol the steps before the stop were
all at the 4 ps cap, and Newton then failed at every step down to ngspice's smallest (1e-11 of the
cap; "cause unrecorded": the OSDI devices name no element). In run c the window detector's ramp nodes
(xwdet.xriw.c1, xrin.c1) alternated by up to 0.15 V from one time point to the next over the last
twelve steps, the trapezoid's ringing on a node whose time constant is far below the step.

Cause, as far as found: with the default chgtol (1e-14 C) the truncation-error control does not see
the charges of these nodes (0.1 to 1 fF, about 1e-16 C), so nothing shortens the step ahead of the
detector's edges: the step is held at the cap, and at some edge the solver meets the PFD's reset with a
state it cannot converge from (the exact node is not named). chgtol 1e-16 turns the control on for
them (a third more time points: 341 a ns against 255 at the cap), as in lock_tt's deck since lt8z2.

Fix (benches/cycles/cycles.py): at ff the whole deck runs with chgtol 1e-16 from the start (trap,
xtrtol 7, abstol 1e-10, 4 ps, from the held operating point of cycles-start-kick.md), so the stopped
first run and its repeat are gone; a stop would still repeat it once with a 3 % shorter step
(cycles_retries prints 1). At tt and ss the run starts with the default chgtol, which costs a quarter
fewer time points (with chgtol 1e-16 at tt: 12439 accepted and 2727 rejected points for 40.65 ns,
606 s, run F_cycles_tt at 14d1a6f), and a stop there repeats it with chgtol 1e-16.

Result (bench cycles at ff, commit f848a3c, 2026-12-21): the whole deck ran its 40.65 ns with chgtol
1e-16 from the start, no repeat: 17397 time points (3515 rejected), 682 s with eight runs on the
machine; count_error 0, correction_sign 1, phase error 37.4 ps at the first comparison and -2.8 ps at
the tenth. Still open: the stops' node (ngspice names none), and whether tt and ss will meet one with
the default chgtol as the blocks change (they ran through at f848a3c: 10419 points each, none
rejected; a stop there repeats the run with chgtol 1e-16).
