# Bench agree: over its budget of about 15 core-minutes a corner

What failed: bench agree, now in the whole run (row agreement), was to cost at most about 15
core-minutes a corner. Its final runs (2026-12-21, the work merged at bf8a9c7, one ngspice thread, eight to ten
other ngspice runs on the 8-core machine throughout) cost more:

| run | measurement decks | osc_agree, agree_op | pre-run | whole deck | wall (core) min |
|---|---|---|---|---|---|
| tt, 400aa0d | 535 s (pfd 299 s, osc 119 s, codes 79 s) | 58 s | 107 s (9.5 ns) | 612 s (57.4 ns) | 22.2 |
| ss, d7e0105 | 457 s (pfd 259 s, osc 143 s, codes 36 s) | 41 s | 109 s (9.5 ns) | 513 s (57.7 ns) | 19.0 |
| ff, e643daf | 780 s (pfd 441 s, osc 212 s, codes 86 s) | 91 s, and two failed operating points of about 110 s each | 164 s (9.5 ns, 2 ps) | 964 s (57.5 ns, 2 ps) | 37.0 |

With them the three corners cost about 78 core-minutes, which takes the whole run past its 200
(doc/ci-time.md: about 160 without agree, with a whole lock_tt).

Before (commits 27c5542 and 69e24bb): 21 to 23 core-minutes a corner with no figure at tt; the same
branch's first form here (14 ns pre-run, 94 ns deck at the default reltol, the detector deck with
its window ladder) cost 37 minutes of decks at ss (pfd deck 547 s, whole deck 1117 s).

Cause: the whole deck costs 10.7 s a simulated ns at tt on the loaded machine (trap, reltol 2e-3,
5 ps: about 280 time points and 3.5 Newton iterations a ns, each iteration evaluating every BSIM-CMG
device: doc/failures/loop-deck-speed.md), and at the default reltol that lock_tt uses 15.8 s a ns
(dev run, same day); the measurement decks are the bench model's, whose detector deck holds no step
above 3 ps (2 ps at ff: doc/failures/model-bench-cost.md). At ff the whole deck needs 2 ps
(doc/failures/model-agree-timestep.md).

What was cut: the detector deck's window ladder (the agree run keeps ACQ on, where the windows and
EARLY bear on nothing: pllsim agree-run gave the same phase errors to the last digit with the
measured and the plan's values; at tt and ss the searched lock chose the same codes without it): pfd
621 -> 299 s at tt; the hold ends after the first REF edge from 7.5 ns instead of 10 ns (the divider
divides by 16 from its fourth edge, 4.3 to 4.6 ns), the pre-run runs 9.5 ns instead of 14, the step
comes two edges after the release and 10 edges are compared (the difference peaked within 12 edges
at tt: 10.85 % at edge 13 of a 12-edge dev run): 67 ns of whole deck instead of 144 ns; reltol 2e-3
with a repeat at the default reltol on a stop.

Open: the measurement decks are the bench model's and shrink with it (the model bench's own work); the
whole deck's cost a ns (its device count, its largest step at ff).
