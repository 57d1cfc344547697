# The whole transistor deck is too slow for CI's budget

What failed: lock_tt (440 ns of the whole deck) ran 52 min at 7.8 wall s per simulated ns (trial run
lt1, 2026-12-20, 4 ps largest step), more than CI's 45 wall minutes on 8 cores for the whole run, and
with agree (150 ns a corner) and cycles the whole-deck benches alone came near 200 core-minutes.

Cause: about 300 time points and 3.6 Newton iterations per simulated ns, each iteration evaluating
every BSIM-CMG device of the deck (about 800); the oscillator's 4 GHz edges and the largest step set
the points, the device count the cost of each.

Attempts, 30 ns of lock_tt from power-up at tt, six runs side by side (scratch copies of commit 1827e57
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

Second finding (same day): every run logged "Reducing trtol to 1 for xspice 'A' devices". ngspice lowers
the truncation-error tolerance from 7 to 1 in any deck with XSPICE devices (here the d_cosim logic and
its bridges) unless `set xtrtol=N` is given in the control section. Runs of 14 ns from power-up (tt,
scratch copies of commit c104ce4, trap, reltol 2e-3):

| run | xtrtol | largest step | wall s | points | iterations | DIV rises at 4.6 / 9.4 ns |
|---|---|---|---|---|---|---|
| E2 | (1) | 5 ps | 101.7 | 3303 | 12269 | 4.606136 / 9.421785 ns |
| G | 7 | 5 ps | 81.9 | 2858 | 10823 | 4.607160 / 9.421860 ns |
| L | 7 | 6 ps | stopped at 9.50 ns (timestep too small, at a DIV edge) | | | |
| H, I | 7 | 8, 10 ps | stopped at 79 and 43 ps | | | |
| J, K | 7 | 8, 10 ps, VDD ramped over 200 ps | stopped at 228 and 183 ps | | | |

Fix: `set xtrtol=7` in benches/loop_tt.inc (20 % less wall time than E2); the largest step stays 5 ps.
With xtrtol = 7 the points are nearly at the 5 ps floor (200 a ns): a larger step is what would pay
next, and the divider's TSPC cell and the power-up stop it (open).

Third finding: the whole lock_tt at 5 ps (trap, reltol 2e-3, trtol 1 as ngspice sets it; run lt2,
commit 92b0c8a, tt, 2026-12-20) stopped at 208.37 ns, still acquiring (REF edge 51), with "timestep too
small" (cause unrecorded by ngspice), after 1396 s (6.7 wall s per simulated ns, 49798 points).
Three full runs of commit af06317 follow to pick a setting that holds for the whole 440 ns: trap at
4 ps, gear at 5 ps, trap at 5 ps, each with reltol 2e-3 and xtrtol 7 (runs lt3a, lt3b, lt3c).

Fourth finding: lt3a (trap, 4 ps) stopped at 32.3 ns with "trouble with node vf8#branch": the source
that held the fine trim's bit F8 at VDD, straight on the bias's switch gates (a source branch whose
current is only gate charge and gate tunnelling, pA, fails the Newton test when the gates kick).
Fix: every code bit reaches its pin through 2 kohm (benches/loop_tt.inc), about a kit x1 cell's output
resistance, as the logic's registers drive these pins in the product.

Fifth finding: lt3c (trap, 5 ps, reltol 2e-3, xtrtol 7, commit af06317 with the 206 -> 160-device
divider and the first rebuilt PFD) ran the whole 440 ns in 2631 s (6.0 wall s per simulated ns with
eight runs on the machine) and locked: ACQ off at 368.4 ns, LOCK at 432.4 ns, phase error of the last
8 cycles 2.2 ps with 0.27 ps of drift, 14.6 ppm; lock_flag 0 only because LOCK rose 8 ns before the
end. lt3b (gear, 5 ps) stopped at 172.4 ns and lt2 (trap, 5 ps, xtrtol 1) at 208.4 ns, each about
0.1 ns after a REF edge, cause unrecorded. The later lock than lt1's (ACQ off 283.5 ns) comes from the
power-up: the divider's register starts at 00000, its edges at 0, 1.0 and 2.2 ns hold DN on before
REF's first edge, and VC falls from 0.352 to about 0.20 V in 10 ns (lock_wave.txt of lt3c); VZ takes
about 200 ns to come back. lock_tt now runs 490 ns (about 49 wall minutes at lt3c's rate, over the
45-minute budget for the whole run: open). Ways to shorten it: a divider that powers up loading its
modulus, or a bench that starts as the product does (presets held while the bias settles and the
divider runs, then released).

Sixth finding (2026-12-20, after the PFD of merge bc7f5dc and the generated lock codes): the same deck stops at the
same time point run after run (lt5, and its copies lt6v1 with rshunt = 1e12 and lt6v3 with 5 ps bridge
delays, all at 73.0625 ns), so a stop is a property of the deck and its options, not chance on this
machine. Where the runs stopped ("cause unrecorded" unless named):

| run | deck | options beyond trap, 5 ps, reltol 2e-3, xtrtol 7 | stopped at |
|---|---|---|---|
| lt4t1 | first rebuilt PFD, code bits through 2 kohm | none | 432.371 ns (LOCK's rise) |
| lt4t2 | as lt4t1 | rshunt = 1e12 | ran 440 ns: ACQ off 368.4, LOCK 432.4 ns |
| lt5, lt6v1, lt6v3 | the PFD of merge bc7f5dc | none; rshunt; bridge delays 5 ps | 73.0625 ns |
| lt6v5 | the PFD of merge bc7f5dc | rshunt, chgtol = 1e-16 | passed 104 ns (stopped for lt7) |
| lt7x2 | held start, generated codes | none | 144.393 ns |
| lt7x3 | as lt7x2 | chgtol = 1e-16, rshunt = 1e12 | 172.370 ns |
| lt7x1 | as lt7x2 | chgtol = 1e-16 | 404.372 ns, after ACQ off (332.4 ns) and LOCK (396.4 ns); phase0 194 ps; 2512 s |
| lt8z1 | as lt7x2 | chgtol = 1e-16, 4.5 ps largest step | 368.370 ns |
| lt8z2 | as lt7x2 | chgtol = 1e-16, reltol back to 1e-3 | ran 450 ns: lock_flag 1, 39.6 ppm, ACQ off 332.4 ns, LOCK 396.4 ns, last phase errors 6.6 ps, drift 0.92 ps, phase0 190 ps; 4198 s with up to eleven runs on the machine |
| lt8z3 | as lt7x2 | chgtol = 1e-16, xtrtol 3 | passed 404 ns (LOCK high), stopped once lt8z2 had run through |

benches/loop_tt.inc now carries lt8z2's options (chgtol = 1e-16, default reltol, 5 ps, xtrtol 7); its
non-comment lines are those of lt8z2's deck. One deck that ran through is not a cause found: the
stops stay open, and lock_tt as a command bench with one repeat is the next step.

Most stops fall 70 to 100 ps after a REF edge, where the detector's reset ends a pulse and the pumps'
switches turn off; d_cosim logged no time reversal in any of them. A repeat inside the deck (run, and
if it ended early, `reset` and `tran` again with tighter options) runs, but signoff judges a deck
bench by its log, and the first run's "Timestep too small" line fails the bench (checked on a 20 ns
copy in a scratch folder, 2026-12-20): only a command bench can repeat a stopped run, as settle and cycles do.
Open: the cause inside the pumps' switching, and lock_tt as a command bench with one repeat.

Seventh finding (2026-12-21, commit ad78778's deck, a smaller start offset): two runs of lock_tt at tt
with `--at dvc=-8m` (about 1.1 % below the lock codes' frequency) and `--at dvc=-10m` (about 1.4 %),
tstop 420 ns, side by side with six to eight other ngspice runs on this 8-core machine (run folders
scratch folders ka and kb, not kept). Both were still acquiring at the logic's 300 ns report (ACQ high at
304.3 ns, REF edge 75), against ACQ off at 332.4 ns with the 3 % start of lt8z2; signoff ended both at
the bench's 90-minute time-out, at about 330 ns, after 86 CPU minutes each (about 15.6 CPU seconds a
simulated ns, against 9.3 in lt8z2 and 15.7 for the first 20 ns of power-up on the idle machine:
runs on a fully loaded machine are slower, so a loaded whole run costs more core-minutes than the
sum of lone runs). Cause: the narrow window is reached on the locked loop's slow tail (the
acquisition zero's time constant, about 64 ns, R7's dwell), whose start scales with the offset only
through its logarithm; what remains is fixed by the lock detector's 48 + 16 narrow hits (256 ns).
Fix: none; the deck keeps its 3 % start (dvc = -20 mV) and its 450 ns, which ran through in CI at
ad78778. A smaller offset is not a way to a shorter lock_tt.

Eighth finding (2026-12-21, commit 7c5f8bc's deck, copies in a scratch folder, not kept): chgtol = 1e-16, which
the sixth finding put in to stop the stops, is what makes the deck slow. ngspice's truncation-error test
takes reltol x max(|q|, chgtol) / step as a charge's tolerance; a node of these devices holds about
1e-16 C, so chgtol = 1e-16 makes that test about 100 times tighter than ngspice's default (1e-14), and a
quarter of the time points are rejected (whole run of bf8a9c7: 41503 of 168425; 282 accepted points a
simulated ns against the 200 that the 5 ps step alone sets). 40 ns of lock_tt from power-up at tt, six
runs side by side (ngspice's own analysis seconds):

| run | options beyond trap, 5 ps, xtrtol 7, abstol 1e-10 | s | time points | rejected |
|---|---|---|---|---|
| v0 | chgtol 1e-16 (the deck) | 483 | 14580 | 3486 |
| w5 | chgtol 3e-16 | 442 | 10953 | 1613 |
| w0 | chgtol 1e-15 | 347 | 9029 | 533 |
| w1 | chgtol 1e-14 (ngspice's default) | 309 | 8141 | 2 |
| w2 | chgtol 1e-15, reltol 2e-3 | 302 | 8418 | 184 |
| v4 | chgtol 1e-16, reltol 2e-3 | 340 | 10257 | 1193 |
| w4 | chgtol 1e-16, reltol 1.5e-3 | 440 | 11395 | 1802 |
| w3 | chgtol 1e-16, xtrtol 12 | 441 | 10985 | 1633 |
| v5, v1, v2 | chgtol 1e-16, largest step 7, 8, 10 ps | 518 to 542 | 14988 to 15259 | 4214 to 4500 |
| v3 | chgtol 1e-16, vntol 1e-5, abstol 1e-10 | 478 | 14738 | 3597 |

A larger step costs more (the rejections grow); phase0 moved by at most 7 ps among them (190 to 196 ps).
The whole 450 ns with the cheaper settings (runs f1 to f4, four side by side with three other runs):

| run | options | stopped at ("timestep too small", cause unrecorded) |
|---|---|---|
| f1 | chgtol 1e-15 | 272.371 ns |
| f2 | chgtol 1e-15, reltol 2e-3 | 168.371 ns |
| f3 | chgtol 1e-14 | 144.393 ns (the same time point as lt7x2, which had reltol 2e-3) |
| f4 | chgtol 1e-14, 6 ps | 12.928 ns |

Each stop lies 71 to 93 ps after a REF edge, where the PFD's reset ends the pulses and the pumps'
switches turn off, and ngspice cut the step by 8 again and again (to 6e-24 s) without converging. A step
that small should converge from the last accepted point; that it does not points to a bad starting
point. A likely cause, read in ngspice's source and not shown by a run: its OSDI interface
(src/osdi/osdiload.c) evaluates each device at the last iterate (CKTrhsOld), with none of the
prediction from accepted states that ngspice's built-in models make after a failed step (mode
INITPRED), so once a large step fails, each smaller retry may start from the failed iterate. A tight
charge tolerance keeps the steps at the switching small enough that the first attempt converges,
which fits chgtol = 1e-16 running through.

Two more changes of options did not help: itl4 = 40 and 100 at the default chgtol (runs g1, g2) stopped
at the same 144.393 ns as f3. What did: two sources with nothing on them but a resistor, whose corners
(40, 50, 60, 70, 75, 85, 95 and 105 ps after each REF edge) are breakpoints, after each of which ngspice
takes a small backward-Euler step (runs b1, b2, c1, c2 side by side with the other runs, 2026-12-21):

| run | options | result |
|---|---|---|
| b2 | default chgtol, 5 ps, breakpoint sources | ran 450 ns: lock_flag 1, 53.1 ppm, ACQ off 336.4 ns, LOCK 400.4 ns, last phase errors 7.8 ps, drift 0.53 ps, phase0 195 ps; 94078 time points (6 rejected), 371588 iterations, 3428 s |
| b1 | chgtol 1e-15, 5 ps, breakpoint sources | ran 450 ns: lock_flag 1, 12.5 ppm, ACQ off 332.4 ns, LOCK 396.4 ns, last phase errors 4.1 ps, drift 0.23 ps, phase0 197 ps; 104286 time points (6308 rejected), 401647 iterations, 3757 s |
| c1 | chgtol 3e-16, 5 ps | stopped at about 300 ns for the whole run (no stop by then) |
| c2 | chgtol 1e-15, 4 ps | stopped at about 300 ns for the whole run (no stop by then) |

Against the whole run of bf8a9c7 (chgtol 1e-16: 168425 time points, 41503 rejected, 597182
iterations), b2 takes 44 % fewer points and 38 % fewer iterations; b1 (chgtol 1e-15) ran through too,
with 11 % more points than b2 and 10 % more ngspice time, and a smaller frequency error at the end
(12.5 against 53.1 ppm: both runs end on the locked loop's integral tail, measured over 24 cycles).
Fix: b2's lines in benches/loop_tt.inc. The cause inside the switching stays open (no node named); the other loop decks
(settle, cycles, agree) have not been tried with breakpoint sources.

What a device costs (2026-12-21, ngspice -b in a scratch folder beside six other ngspice runs): a chain of 300 kit
lvt inverters (600 BSIM-CMG devices) for 2 ns at a 5 ps step took 3052 iterations and 19.9 s of matrix
load, about 11 us a device evaluation; ngspice's own figures for lock_tt put 87 % of its time in the
matrix load (whole run of bf8a9c7: 5393 of 6169 s). Fewer devices a time point is what remains.

Open (from the pending list, where it failed nothing): the whole deck stops with "timestep too small"
at every chgtol above 1e-16 unless breakpoints hold the step small at the PFD's reset ("cause
unrecorded", 71 to 93 ps after REF edges: eighth finding); lock_tt runs the default chgtol with two
breakpoint sources (run b2 ran its 450 ns); on cycles' ff deck the same sources, and four with a corner
every 5 ps, did not hold (stops 56 and 57 ps after a REF edge: doc/failures/ci-time-cpu.md); the
cause inside the switching is open; settle and cycles repeat a stopped run with tighter error control.

Ninth finding (2026-12-21, KLU, review G14): two whole runs of lock_tt at tt side by side, beside four
to six other designers' ngspice runs (load 9 to 15 on 8 cores): run A, commit 979b481's deck (the
regenerated codes, the hold by settle's rule, the trim-pin check), ngspice's default solver (Sparse
1.3); run B, the same deck with `.options klu` (the deck of commit 89199ba). Figures from signoff's
log and ngspice's rusage, `/usr/bin/time` for the CPU:

| run | solver | ngspice s | CPU s (user) | wall | time points | iterations | matrix load s | factor + solve s |
|---|---|---|---|---|---|---|---|---|
| A | Sparse 1.3 | 3338.8 | 2076.9 | 55:41 | 94071 (1 rejected) | 373082 | 2788.6 | 271.8 |
| B | KLU | 3187.6 | 1931.2 | 53:13 | 94071 (1 rejected) | 373066 | 2680.2 | 205.7 |

Both: lock_flag 1, freq_error_ppm 2.0833, ACQ off 324.38 ns, LOCK 388.37 ns, phase0 192.95 ps, 14
cycles judged after LOCK, phase error mean 3.293 ps, drift 6.98 ps/us, held 7.27 ps (against 20), the
same to the last printed digit. KLU saves 66 s of factor and solve (24 %) and the CPU time falls by 7 %
(ngspice's own time, wall on a loaded machine, by 5 %), as kit-and-tools.md's 6 % on 40 ns said.
Fix: `.options klu` in benches/loop_tt.inc. Matrix load (the devices' evaluation, 84 % of the run)
is untouched: fewer devices a time point is still what remains.
