# Loop benches: chgtol 1e-16 costs time points, and a looser one stops settle and cycles

What failed: the loop benches settle, agree and cycles (at ff) ran their costly decks with
`chgtol = 1e-16`, put in against "timestep too small" stops (loop-deck-speed.md, sixth finding;
settle-timestep.md; cycles-ff-first-edge.md). ngspice's truncation-error test takes, for each charge,
reltol x max(|q|, chgtol) / step as its tolerance; the blocks' nodes hold about 1e-16 C, so 1e-16
makes the test about 100 times tighter than ngspice's default (1e-14) and many time points are
rejected: in the clean-clone CI run of bf8a9c7 (2026-12-21) settle's loop decks rejected 22 to 27 %
of their time points (tt int 10802 of 39248), cycles at ff 20 % (3515 of 17397), agree's whole deck
at tt 14 % (2044 of 15096). The same was found on lock_tt's deck (40 ns at tt: 1e-15 took 347 s
against 483 s).

Where each bench's time goes (that CI run's logs: ngspice's own seconds, or the bench's deck times):
| bench, corner | costly decks | the rest |
|---|---|---|
| settle tt | loop decks int 1022 s, frac 1102 s (chgtol 1e-16, trap, xtrtol 2, 100 ps) | charge deck 177 s (chgtol 1e-16), tables 56 to 58 s, probes 9 to 12 s each |
| settle ss, ff | loop deck int 851 s, 1157 s (ff: the trap run stops at 4.875 ns, gear repeats it) | charge deck, probes, a table |
| agree tt, ss, ff | whole deck 626, 529, 997 s (chgtol 1e-16, reltol 2e-3; 2 ps at ff) | the model bench's measurement decks (pfd deck 259 to 441 s, default chgtol), pre-run 85 to 172 s |
| cycles ff | whole deck 682 s (chgtol 1e-16 at ff only; tt and ss run the default) | probes, constant-VC and rest decks about 100 s |

The model bench's own decks carry no chgtol 1e-16 (its detector deck runs at the default chgtol with
reltol 2e-3): nothing to change there.

Screening (blocks of main 7c5f8bc, 2026-12-21, three runs beside
three to four lock_tt decks; schematic). settle: `signoff sim signoff/alpcap.toml settle_loop
--corner tt` with SETTLE_SOLVER set to one setting, SETTLE_TSTOP=60e-9, SETTLE_FINE=301, case int
(folders build/signoff/scr_settle_tt_*, not kept). agree and cycles: copies of the CI run's whole
decks (agree tt and ff, cycles ff) with the stop time cut to 20 ns (agree) and 15 ns (cycles) and the
option changed, run with ngspice -b and signoff's start-up file (one thread), in a scratch folder (not kept).
| deck (copy) | options beyond the bench's others | result | time points (rejected) | ngspice s |
|---|---|---|---|---|
| settle int, tt, 60 ns | chgtol 1e-16 (the bench's) | ran | 5912 (1686) | 262 |
| settle int, tt | chgtol 3e-16 | stopped at 0.715 ns, "cause unrecorded" | - | - |
| settle int, tt | chgtol 1e-15 | stopped at 0.756 ns | - | - |
| settle int, tt | chgtol 1e-15, gear | stopped at 0.792 ns | - | - |
| settle int, tt | default chgtol | stopped at 0.714 ns | - | - |
| settle int, tt | chgtol 1e-16, reltol 2e-3 | stopped at 4.911 ns (the first comparison) | - | - |
| agree whole deck, tt, 20 ns | chgtol 1e-16, reltol 2e-3 (the bench's) | ran | 5274 (716) | 299 |
| agree whole deck, tt, 20 ns | chgtol 1e-15, reltol 2e-3 | ran | 4213 (87) | 238 |
| agree whole deck, tt, 20 ns | default chgtol, reltol 2e-3 | stopped at 12.37 ns | 2549 (16) | 125 |
| agree whole deck, ff, 20 ns, 2 ps | chgtol 1e-16, reltol 2e-3 (the bench's) | ran | 10549 (290) | 424 |
| agree whole deck, ff, 20 ns, 2 ps | chgtol 1e-15, reltol 2e-3 | ran | 10080 (1) | 416 |
| cycles whole deck, ff, 15 ns | chgtol 1e-15 | stopped at 12.52 ns | 3562 (212) | 216 |

One more trial on settle's deck (a copy of the 60 ns folder's int.sp, run with ngspice -b in a scratch folder, not kept): chgtol
1e-16 for the first 2 ns (past the stop before RST_N's release), then `option chgtol=1e-15` in the
control section and `resume`: the run stopped at 4.906 ns, at the first comparison, "cause
unrecorded", where the copy at 1e-16 throughout ran on.

Cause (as far as found): settle's loop deck stops at every chgtol above 1e-16 (trap or gear), before
RST_N's release (1 ns), where only the d_osc, the bridges and the blocks settling from the rest deck's
.ic move, and again at the first REF and DIV edges into the detector; the stops name no node. At ff
agree's 2 ps step is near the time points' own spacing, so chgtol changes little there (4 % fewer
points).

Fix:
- agree (benches/model/measure.py, AGREE_SOLVER): the whole deck and its held pre-run run first at
  chgtol 1e-15 with reltol 2e-3; a "timestep too small" stop repeats them with the settings they had
  (chgtol 1e-16 with reltol 2e-3, then at the default reltol).
- settle: unchanged (chgtol 1e-16 in its solver list; the charge deck keeps the loop deck's first
  setting, so that the fine code cancels what the loop deck integrates).
- cycles: unchanged (ff keeps chgtol 1e-16 from the start; tt and ss already run the default first).

The bench agree with AGREE_SOLVER (commit d85a416, 2026-12-21, `signoff sim signoff/alpcap.toml
agree_loop --corner C --out build/signoff/agree_C`, up to seven other ngspice runs on the 8-core
machine; schematic). Before: the clean-clone CI run of bf8a9c7 (doc/ci-time.md; its logs).
| corner | step_error_pct (row agreement, met) | whole deck: time points (rejected), ngspice s | pre-run | core-minutes |
|---|---|---|---|---|
| tt | 7.81 (before 8.18) | 12066 (257), 539 s (before 15096 (2044), 626 s) | 2011 (45), 78 s (2426 (284), 93 s) | 17.6 (19.1) |
| ss | 6.75 (6.76) | 11735 (1), 516 s (13014 (792), 529 s) | 1944 (1), 71 s (2169 (139), 85 s) | 16.2 (16.4) |
| ff | 5.79 (5.72) | 28937 (1), 1092 s (30263 (819), 997 s) | 4794 (1), 157 s (4985 (114), 172 s) | 35.3 (34.2) |
No run stopped; every run took the first setting. The whole deck's time points fell by 20, 10 and 4 %
at tt, ss, ff; the seconds a point rose with the machine's load (tt 44.7 ms against 41.5, ff 37.7
against 32.9), so the bench's core-minutes fell at tt only (1.5 minutes) and rose at ff by 1.1.
The row's figure moved by -0.37, -0.01 and +0.07 points of the step.

The other benches run on this branch after its changes (their decks' solver settings unchanged;
cycles' constant-VC run now settle's Osc.point with keep=True, commit 4994173; settle and model at
c1dc677 and 5c2face; same machine load as agree's runs). Figures as in the CI run of bf8a9c7:
| bench, corner | figures (before: CI run of bf8a9c7) | costly deck: time points (rejected) | core-minutes (before) |
|---|---|---|---|
| cycles tt | count_error 0, correction_sign 1, phase first 35.62 ps, last three 2.59 ps (the same) | 10419 (0), the same | 10.3 (8.9) |
| cycles ss | 0, 1, 30.93 ps, 3.76 ps (the same); snapshot from the accepted run at 7.6545 ns (the same) | 10419 (0) | 10.0 (8.6) |
| cycles ff | 0, 1, 37.43 ps, 1.80 ps (the same) | 17397 (3515) | 11.0 (13.4) |
| settle ss | lock_flag 1, 28.24 ppm, 28.05 ps held (the same) | 33581 (7522) | 15.4 (19.0) |
| settle ff | lock_flag 1, 3.62 ppm (the same); the trap run stopped at 4.875 ns, gear repeated it | 45824 (11700) | 23.7 (28.1) |
| model tt, ss | every row's figures as before (params.txt equal to the CI run's) | - | 7.8, 7.2 (9.4, 8.8) |
Their minutes moved with the machine's load alone (the same time points). settle at tt and model at
ff were not run on this branch.

Still open: the node of settle's stops (ngspice names none); settle's and cycles' ff decks keep the
price of chgtol 1e-16 (a fifth to a quarter of their time points rejected).

Breakpoint sources (2026-12-21, after lock_tt's eighth finding in loop-deck-speed.md): the
same two sources with corners 40 to 105 ps after each REF edge, on copies of the decks in the run
folders of the clean-clone CI of a4792c7 (scratch folders, not kept; ngspice -b in the copied folders
with signoff's start-up file, five to seven runs side by side). Nothing in the benches changed:

| deck copy | settings | time points (rejected) | s |
|---|---|---|---|
| agree tt, 20 ns | chgtol 1e-15, reltol 2e-3 (the bench's first) | 4214 (87) | 178 |
| agree tt, 20 ns | default chgtol, breakpoints | 4177 (2) | 180 |
| agree tt, 20 ns | default chgtol, reltol 2e-3, breakpoints | 4176 (2) | 173 |
| agree ff, 20 ns (2 ps) | chgtol 1e-15, reltol 2e-3 | 10080 (1) | 347 |
| agree ff, 20 ns (2 ps) | default chgtol, breakpoints | 10200 (1) | 362 |
| cycles ff, 15 ns | chgtol 1e-16 (the bench's) | 6460 (1310) | 266 |
| cycles ff, 15 ns | default chgtol, breakpoints | 3922 (11) | 186 |
| settle tt int, 30 ns | chgtol 1e-16 (the bench's) | 2740 (763) | 59 |
| settle tt int, 30 ns | default chgtol, breakpoints | stopped at 0.714 ns | |
| settle tt int, 30 ns | chgtol 1e-15, breakpoints | stopped at 0.756 ns | |

agree's deck already sits at its largest step (nothing to gain); cycles' ff deck ran its 15 ns at the
default chgtol with the breakpoints (chgtol 1e-15 alone had stopped it at 12.52 ns) in 30 % less time:
a candidate, not yet run as the whole bench at every corner. settle's loop deck stops in its start-up
(before the first REF edge) whatever the breakpoints at REF's edges: its start is what needs them.
