# CI time: the table counted clock time as CPU, and KLU stopped the cycles deck

What failed (review G14): doc/ci-time.md summed each run folder's first-to-last file time and called it
core-minutes: 304 minutes for the clean-clone CI of a4792c7, whose own CPU time (user + sys of the whole
`.ci/run`) was 251 minutes. On a machine with more runs than cores a folder's wall time overstates its
CPU. The table's "ngspice minutes" are clock time too: ngspice's "Total analysis time" ran 10.2 s for
a deck that had 4.9 s of user time when it shared its core with a busy loop (2026-12-21, a 300-stage
RC ladder in a scratch folder, `taskset` on one core; alone it read 20.98 s for 19.76 + 1.31 s).
ngspice 45 prints no processor time (`rusage` has none), and signoff records none for a bench.

Fix (tools/ci_table.py, Makefile): CPU counted from the processes where they can be read after a run:
- a command bench prints "bench_cpu_s = S" at its end, user + sys of its script and every process it
  waited for (Python's resource.getrusage, RUSAGE_SELF + RUSAGE_CHILDREN: the ngspice runs and the
  Icarus logic inside them); benches/cycles/cycles.py prints it, settle.py and measure.py can print
  the same line;
- `make test` runs `signoff run` in a subshell and writes bash's `times` after it to
  build/signoff/alpcap.cpu: user + sys of every process the whole run waited for (the own tests, run
  beside it, not counted);
- the table gives wall, ngspice (clock) and CPU minutes per bench and corner, "not recorded" where a
  bench prints no CPU, and each bench's share of the 200 CPU-minute aim (at its CPU where recorded,
  else at its wall minutes); tests/records/test_ci_table.py checks it on tests/cases/ci_run.
Open: the deck benches (osc, lock_tt: ngspice run by signoff itself) have no CPU figure of their own;
the whole run's total covers them.

The cheap cuts on bench cycles (benches/cycles/cycles.py; the clean-clone CI of a4792c7 had cycles at
8.8 / 7.5 / 12.8 wall minutes at tt / ss / ff, the ff deck at chgtol 1e-16 with 20 % of its points
rejected):
- KLU (`.options klu`; no .noise in these decks): the whole deck stopped at 32.44 ns at tt and at ss
  alike, "Timestep too small ... trouble with node xb_acq.n_m0_g" (the kit buffer on ACQ), where the
  same deck with Sparse 1.3 runs its 40.65 ns (commit afdd81b, 2026-12-21, `signoff sim
  signoff/alpcap.toml cycles --corner tt` and `--corner ss`, two runs side by side; schematic; tt
  stopped after 265 s of the bench, 237.7 s user + 1.2 s sys; ss after 8199 accepted points, 215 s of
  ngspice). The stop is a named node, not the "cause unrecorded" that the bench repeats, so the bench
  failed: KLU is not kept (commit 4bb635f).
- lock_tt's two breakpoint sources at ff (corners every 10 ps, 40 to 105 ps after each REF source
  edge), with the default chgtol (commit d9f4b25's bench, `signoff sim signoff/alpcap.toml cycles
  --corner ff`, 2026-12-21, beside the tuning sweep and other designs' runs; schematic): the whole
  deck stopped at 36.50 ns ("cause unrecorded"), 56 ps after REF's tenth source edge, between two
  corners, after about 290 s; the bench repeated it at chgtol 1e-16, which ran its 40.65 ns in
  654.9 s (17397 time points, 3515 rejected, as before): count_error 0, correction_sign 1, phase
  error 37.4 ps at the first comparison and 1.80 ps over the last three (the same figures as the CI
  run of a4792c7). The bench took 1012 s of wall and 609.4 s of CPU (bench_cpu_s; `time` gave 609.5
  s user + 2.1 s sys), against 12.8 wall minutes in the CI run: with the stop, the cut costs more.
- Four breakpoint sources at ff, a corner every 5 ps from 35 to 110 ps after each REF source edge
  (commit 227d895, the same command and machine load): the deck stopped at 32.50 ns, 57 ps after
  REF's eighth source edge, between the corners at 55 and 60 ps; the repeat at chgtol 1e-16 ran in
  608.6 s with the same figures (count_error 0, correction_sign 1, 37.4 ps, 1.80 ps; 17397 points,
  3515 rejected). The bench: 1051 s wall, 597.0 s CPU (`time`: 596.9 s user + 2.3 s sys).

Cause, as far as found: the stops move with the deck (36.50 ns with two sources, 32.50 ns with four)
and come 56 to 57 ps after a REF edge, inside the window the breakpoints cover, after the 15 ns copy
of the screen had run through; more corners did not hold the step where the solver fails. Which
node fails is not named ("cause unrecorded"). KLU's stop names the ACQ buffer's gate node at the same
time at two corners, a solver difference at a logic edge, not traced further.

Fix: neither cut is kept (commit 637961e): the decks are main's (Sparse 1.3; tt and ss at the default
chgtol with chgtol 1e-16 as the repeat; ff at chgtol 1e-16 from the start), so rows cycles_count and
cycles_sign keep their figures; the bench prints bench_cpu_s. Open: the ff deck's 20 % rejected time
points at chgtol 1e-16, and the node behind the stops.

Result with the decks as on main (benches/cycles/cycles.py of commit 637961e, unchanged since, which prints bench_cpu_s; `signoff sim
signoff/alpcap.toml cycles --corner C --out build/signoff/cycles_C`, 2026-12-21, one or two runs of this
bench beside other designs' runs; schematic):

| corner | count_error, correction_sign | phase first, last three (ps) | whole deck: points (rejected), wall s, CPU s | bench wall s | bench_cpu_s | `time` of signoff sim: user + sys s |
|---|---|---|---|---|---|---|
| tt | 0, 1 | 35.62, 2.59 | 10419 (0), 305.0, 219.2 | 417.1 | 295.1 | 295.3 + 1.4 |
| ss | 0, 1 | 30.93, 3.76 | 10419 (0), 237.4, 209.2 | 332.8 | 286.7 | 286.6 + 1.5 |
| ff | 0, 1 | 37.43, 1.80 | 17397 (3515), 360.7, 357.0 | 453.4 | 444.3 | 444.3 + 2.2 |

The figures are those of the CI run of a4792c7 and of commit f848a3c; bench_cpu_s agrees with the
process tree's own count within signoff's 1 to 2 s. The three corners: 17.1 CPU minutes, against 29.1
minutes of the folders' wall time in the CI run of a4792c7. What the breakpoints would save if they
held: the stopped tries took about 201 s of CPU for 36.5 ns and 170 s for 32.5 ns (the bench's
cycles_cpu_s less the chgtol 1e-16 deck's 357 s), about 5.4 s a ns against 8.8 at chgtol 1e-16,
so about 140 s of CPU at ff.
