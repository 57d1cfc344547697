# settle and cycles: over the stage's budget (10 and 4 core-minutes a corner)

What failed: the budget set for the loop benches' third pass (R8): settle about 10 core-minutes a corner for both cases,
cycles about 4. Measured on the blocks of main 5f1cb70 (the work merged at b07f5ac, 2026-12-20, one ngspice thread a run,
two runs side by side on the shared machine; schematic, settle's oscillator and divider the phase
model):
| bench, corner | run (simulated ns, wall s) | bench wall |
|---|---|---|
| settle tt, int + frac (commit 81d8cc9) | int 1090.7 ns in 1230 s; frac 1059.4 ns in 1458 s | 2916 s |
| settle ss, int only (81d8cc9) | 1377.6 ns in 1166 s | 1353 s |
| cycles tt (eff9d6d) | 42.15 ns in 359.4 s | 438 s |
| cycles ss (eff9d6d) | 42.15 ns in 338.9 s | 454 s |
| cycles ff (eff9d6d) | 42.15 ns in 1079.2 s (a stop at 22.0 ns, then the chgtol repeat) | 1165 s |
| settle ff, int only (5bef02c) | 849.5 ns in 2756 s (a stop at 4.86 ns, then xtrtol 1; 1061 s to LOCK) | 2989 s |
Overheads of settle at tt: charge deck 108 s, six band probes 45 s, a table 23 to 32 s a case, rest,
filter and fine-step decks 13 s; of cycles: probes 45 to 58 s, constant-VC and snapshot decks 28 to 50 s.

Cause: the transistor blocks' edges. The settle deck takes about 300 time points a reference cycle
while acquiring and 160 in lock (140 around REF's rise, where the detector and pumps switch; 100 around
its fall, where the window detector's latches switch), at about 19 ms a point (600 transistors, device
evaluation most of it): 1.9 s a simulated ns while acquiring, about 0.9 in lock. The logic needs 48
narrow hits before ACQ goes off and 16 more before LOCK rises (rtl/README.md; R7's dwell), so LOCK
comes 360 to 425 ns after the start (tt, ss) whatever the start, and reaching it alone costs about
600 to 700 s a case at tt. The cycles deck (820 transistors with oscillator, buffer and divider, 4 ps
largest step) runs at about 8.2 s a simulated ns; ten reference cycles are 40 ns.

Attempts:
1. (predecessor, kept) the loop deck starts from a rest deck's .ic (no power-up: 20 ns less a case)
   and the d_osc runs at half rate (half the oscillator events); cycles starts its oscillator, buffer
   and divider from a running snapshot (3.8 ns less than from power-up, cycles-divider-start.md).
2. solver settings on a 60 ns copy of the int deck at tt: gear 110 s against 114 s; xtrtol 7 with
   reltol 2e-3 (trap or gear), and reltol 2e-3 alone, stopped at the first edges (settle-timestep.md).
3. the run pauses where LOCK rises (ngspice `stop when`) and sets its end from there: no margin for a
   late LOCK is simulated (int at tt ran 1091 ns against the 1283 ns the schedule would have taken).
   The early_* figures judge the 32 cycles right after LOCK as a run stopped there would: at tt int
   lock_flag 1 with 9.0 ps held (full run: mean -6.6 ps), frac 1 with 42.9 ps (full run 73.8 ps held,
   mean -3.2), ss int 1 with 5.0 ps (full run -2.0 ps); such a run would cost about half the loop deck
   (time points to that window: 49 % at tt int, 46 % frac, 43 % ss int).

4. cycles with a 5 ps largest step (the divider's note div-loop-step.md ran 100 ns of lock_tt at 5 ps):
   at tt the whole deck stopped at 38.0 ns ("cause unrecorded"; after commit 5bef02c, 2026-12-20), so
   its chgtol repeat would double the run; the repeat was stopped and cycles keeps 4 ps. At
   ff the 4 ps deck itself stopped at 22.0 ns and its repeat took 1079 s (cycles-ff-first-edge.md).

Open: even stopped at LOCK plus 32 cycles, settle needs about 12 to 15 core-minutes a case at tt; the
budget would need the fractional case at one corner and a shorter tail, or more of the stage's 140
core-minutes. Not changed in the bench: the tail (TAIL_TAUS = 1, the issue's "long enough for the
locked loop's integral tail") and the cases at every corner; both are decisions for the loop's plan.

## Fourth pass (2026-12-21, the work merged at b19602a): back in the whole run, still over the budget

Fourth pass's aim: the bench named `settle` again, in the whole run, at about 12 core-minutes a case and
at most 30 wall minutes a corner; cases int at every corner and frac at tt. Changed in the bench:
- no tail after the judged cycles (TAIL_TAUS = 0): the run ends 33 cycles after LOCK; the reasons,
  from the locked loop's two poles and the drift carried over one tau, are beside TAIL_TAUS in
  settle.py (the earlier runs judged both ways and agreed);
- 1 % frequency offset (the issue's least) in place of 1.5 %;
- the charge deck at the loop deck's own solver settings (trtol 2, 100 ps largest step) in place of
  a 4 ps step: a third of its cost at tt with the same code (300 against 298, settle-charge-resolution.md);
- its own filter deck for tau (op and one a.c. point; measure.py's deck also sweeps the presets'
  leakage: 10 to 17 s), 2.4 ns band probes (3 ns), one table a band (1.2 ns table levels read one
  edge at ff's lowest level and stopped the bench there: back to 1.6 ns);
- after a stop at the first comparison (trap at xtrtol 2 stops at 4.875 ns at ff and 4.946 ns at ss
  whatever the start) gear at xtrtol 2 before xtrtol 1 (which cost 2.5 times as much), and no
  `resume` after an error stop (settle-resume-after-stop.md).

Measured (designing runs, commits 2b9f08d..098abad, one ngspice thread a run; the machine carried
seven to nine other ngspice runs, so a time point cost about 40 ms against the 19 ms
of the second pass; schematic, oscillator and divider the phase model):
| run | loop deck: simulated ns, time points, s to LOCK, s in all | bench s |
|---|---|---|
| tt int, fine 300 (SETTLE_FINE, the charge deck's code) | 517 ns, 28447, 907, 1171 | 1400 (no charge deck) |
| ss int, fine 303 from the charge deck | 541 ns, 34886, 1014, 1302 (after a stop: 29 s) | 1611 |
| ff int, fine 234 (SETTLE_FINE, the 100 ps charge deck's code) | 485 ns, 34092, 979, 1283 (after a stop carried on by resume: 263 s) | 1717 (no charge deck) |
Overheads at ss: charge deck 146 s, six probes 64 s, table 46 s, rest decks 18 s, fine step 3 s; at
ff the 24-cycle charge deck took 490 s (a copy, with the machine at load 9).

So the loop deck alone, about 28000 to 35000 time points a case (LOCK about 96 reference cycles after
the start: some 31 cycles of acquisition before the narrow hits, ACQ_CNT = 48 and LOCK_CNT = 16
cycles, then the 33 judged), takes 20 to 22 minutes on this machine as loaded, and would take about
9 to 11 at the 19 ms a point of the second pass. The points a cycle are the blocks' own: 42 % of them
in the 0.2 ns after REF's rise (detector and pumps), 28 % around REF's fall (the window detector's
latches), about 14 a ns in between. Nothing left in the bench's hands halves that: the counts are the
logic's reset values (R7), the offset is the issue's least, and the judged window carries the drift
judgement. Open: the budget (12 core-minutes a case) is met only on an unloaded machine, if at all;
the final runs' figures are below.

Final runs (`signoff sim signoff/alpcap.toml settle --corner X --out build/signoff/settle_X`, the
three side by side, commit f3793e5, 2026-12-21 04:30 to 05:15 UTC, about five other signoff runs
of other work on the machine; schematic, oscillator and divider the phase model):
| corner, case | lock_flag | freq_error_ppm | held (window) | t_lock | simulated | loop deck (time points) |
|---|---|---|---|---|---|---|
| tt int | 1 | 12.54 | 8.1 ps (30) | 384.8 ns | 516.8 ns | 1067 s (28413) |
| tt frac | 1 | 40.19 | 206.7 ps (500) | 357.4 ns | 489.4 ns | 1164 s (31147) |
| ss int | 1 | 28.24 | 28.1 ps (30) | 408.8 ns | 540.8 ns | 932 s (25977) |
| ff int | 1 | 3.62 | 2.8 ps (30) | 352.7 ns | 484.7 ns | 1191 s (34092; after a trap stop at 4.875 ns, then gear) |
Bench wall (= core) time: tt 2700 s (45.0 min, two cases), ss 1279 s (21.3 min), ff 1793 s
(29.9 min): 96 core-minutes against about 48 (12 a case); ff inside 30 wall minutes by 7 s, tt
15 minutes over. Overheads: charge deck 200 s (tt), 150 s (ss), 424 s (ff); probes 64 to 93 s;
tables 53 to 83 s; rest decks, filter and fine step 20 to 35 s.
The fractional case's held figure is mostly its drift fit: the MASH moves single phase errors by
about +-160 ps, which over 32 cycles would put some 700 ps/us of scatter on the fitted slope were
it white (about 400 ps once carried over tau; the MASH's is shaped, so less): its 206.7 ps is
inside the 500 ps window with a margin of the order of that scatter, not of the loop's tail.
Open: the cost (three times the ss share at tt per case on this machine) and the fractional
judgement's noise; a fractional case at ss or ff does not fit.

## The fine trim's walk in transistors (G3): what a run would cost

`make settle-fine-tt` (Makefile): settle's deck at tt, integer case, the fine code preset to its mid
code 256 (SETTLE_FINE) in place of the charge deck's code, and SETTLE_TAIL_TAUS = 20 (11.4 us at
tt's tau of 570 ns) after LOCK. Why that long: the logic's fast walk (rtl/finetrim.sv, 32-cycle
blocks doubled at each reversal up to 512) took 8.46 us after LOCK in pllsim to come within one code
of a null 42 codes above 256 (tools/fine_rates.sh, loop "wide", commit b66cad8, 2026-12-21; model),
and settle's charge deck puts the transistors' null at tt 44 codes up (fine 300,
settle-ff-fine-code.md); the run's last 32 cycles, judged as usual, then read the static error the
walk leaves (int_phase_mean; a code is about 0.5 ps there). The run: LOCK about 385 ns after the
start, then about 11.4 us in lock mode. From the figures above, about 160 time points a reference
cycle in lock at 19 ms a point unloaded (0.9 s a simulated ns) to about 40 ms loaded (1.9 s a ns):
2850 cycles in lock, about 10,000 to 22,000 s, plus the acquisition's 700 to 1000 s and the bench's
overheads (about 5 minutes without the charge deck): 3 to 6.5 core-hours, one process. Not run (it
does not fit the stage's time); signoff/pending's fine-trim-transistor-run carries it. The static
error at the preset 256 (about 44 codes, some 22 ps at D = 0.1 Ip) must stay inside the detector's
narrow window for LOCK to rise and the walk to start at all; the loop at ss holds less margin.
