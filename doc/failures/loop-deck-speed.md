# The whole transistor deck is too slow for CI's budget

What failed: lock_tt (440 ns of the whole deck) ran 52 min at 7.8 wall s per simulated ns (trial run
lt1, 2026-12-20, 4 ps largest step), more than CI's 45 wall minutes on 8 cores for the whole run, and
with agree (150 ns a corner) and cycles the whole-deck benches alone came near 200 core-minutes.

Cause: about 300 time points and 3.6 Newton iterations per simulated ns, each iteration evaluating
every BSIM-CMG device of the deck (about 800); the oscillator's 4 GHz edges and the largest step set
the points, the device count the cost of each.

Attempts, 30 ns of lock_tt from power-up at tt, six runs side by side (/tmp copies of commit 1827e57
with the wdet_sr fix, 2026-12-20):

| run | method | largest step | reltol | wall s | points | iterations |
|---|---|---|---|---|---|---|
| A | trap | 4 ps | 1e-3 | 257 | 9028 | 32637 |
| B | trap | 5 ps | 1e-3 | 249 | 8065 | 30638 |
| C | gear | 5 ps | 1e-3 | 303 | 10233 | 38234 |
| D | gear | 8 ps | 1e-3 | stopped at 77 ps: timestep too small | | |
| E | trap | 5 ps | 2e-3 | 199 | 7101 | 26669 |
| F | gear | 10 ps | 1e-3 | stopped at 77 ps: timestep too small | | |

Fix: E (trap, 5 ps, reltol 2e-3) in benches/loop_tt.inc, 23 % less wall time than A. The leaner
divider (160 devices, doc/failures/div-lean-register.md) is in all six. The first comparison moves
with that divider's power-up (DIV rises at 0, 1.0, 2.2, 4.6, 9.4 ns at tt): REF's first edge at
4.3 ns instead of 3.4 ns, phase0 measured against DIV's first rise after 1 ns before REF's edge.
Still open: fewer devices in the deck (bias 145, wdet 149, pfd 131, divider 160).
