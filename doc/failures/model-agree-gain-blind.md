# agree: the figure could not fail a gain error, and lock mode was never compared (review G11)

What failed: the row agreement judged the largest difference of the two phase-step responses (whole
transistor deck against pllsim) in % of the 100 ps step. A gain error only moves the decay in time,
so that figure barely sees it: the model against itself with its pump currents scaled, on the plan's
loop (tests/cases/params_plan.txt, pllsim agree-run, the bench's 10 edges), read under 20 % at x1.3
(test_the_old_figure_passed_a_gain_error); the review measured x1.5 at 19.3 %. And every agree run
kept ACQ on, so the lock-mode model that the bandwidth, margin and lock-time rows use was never
compared with the transistors.

Cause: the difference of two decaying responses whose rates differ by 30 % peaks at a fraction of
the step (the slower one is behind by at most about a tenth of it); a figure that moves with the
gain itself is needed. omega_n and zeta alone move only with the square root of the gain.

Fix (benches/model/measure.py, agree_fit, agree_judge, agree_compare):
- The figure is each side's 2 zeta omega_n, from the second-order type-2 phase-step response
  exp(-zeta wn t)(cos wd t - zeta wn / wd sin wd t) fitted to its 10 (lock mode: 8) edges in least
  squares; its slope at the step is 2 zeta wn, the proportional path's Ip Rz KVCO / N. step_error_pct
  = (max(r, 1/r) - 1) x 100 for r the deck's over the model's, the worse of the two modes.
- Lock mode: a second whole deck from the same start with its ACQ pin driven low from 1 ns after
  the hold's release (a source, 100 ohm and a kit buffer cell, as the logic's outputs reach the pin),
  and pllsim with ACQ read low throughout (agree-run's lock_mode, Engine::force_lock_mode); the
  bench checks the deck's ACQ pin and pllsim's record.
- The model against itself (tests/model/test_measure.py, pllsim on the plan's loop, both orders):

| pumps scaled | acquisition, 10 edges | lock mode, 8 edges |
|---|---|---|
| x1.1, x1/1.1 | 11.6, 11.4 % | 10.3, 10.3 % |
| x1.3, x1/1.3 | 35.7, 34.2 % | 31.1, 30.9 % |

Attempts that failed:
- The lock-mode deck's ACQ pin falling 1 ns after the hold's release (tt, 2300f7a, 2026-12-21): the
  deck drifted -0.5 ps a cycle from the state pllsim took at edge K0 (2.7 ns after the switch), where
  pllsim drifted +0.3 ps: the mode change's own transient (the pumps' dumps and the bias after pump 1's
  large leg and pump 2 switch off) was still running in the deck and is not in the state pllsim
  starts from. The responses include each side's own drift, so the figure read 26.1 % (deck 8.73 /us,
  model 11.01 /us; the largest difference of the responses only 3.1 % of the step). A copy of that
  deck with the pin falling at 5.0 ns, inside the hold (the rest unchanged; pllsim from its state):
  deck 7.31 /us, model 6.79 /us, 7.65 %. The bench now lets the pin fall 3.5 ns before the release
  (AGREE_ACQ_LEAD).
- Responses that carry each side's drift from the start: in that copy pllsim's own run without the
  step moved -7.7 ps over the 8 edges, which took its 2 zeta wn from 11.1 /us (the step alone) to
  6.8 /us; a gain error would then show diluted. The figure is now fitted to the responses to the
  step alone: pllsim's with-step run less its run without, and the deck's phase error less its own
  drift as pllsim (from the deck's state) follows it. On that copy: deck 11.37 /us, model 11.12 /us,
  2.3 %; on the deck with the pin falling after the release, 25.8 % (the drift pllsim does not follow).
  In acquisition the same form fitted better (tt: rms residue 0.44 % of the step against 1.35 %).
- A second step in lock mode in the same deck, after the acquisition step's 10
edges (ACQ off at edge 16 from pllsim's start: its warm-started logic reaches TRACK at edge 15, so
that is the earliest; edge 18 the step). The acquisition step's remainder goes on in lock mode and
dominates the second response: the model as the deck at x1.3 read 10 % on the raw responses, and
17.9 % with the remainder taken out by the model's own run without the second step (the deck's
remainder is not the model's). A clean step in its own deck is the fix above.

Open: lock mode is compared and printed (lock_gain_error_pct), not judged. At ff (76d1252,
2026-12-21) it read 40.7 %, at ss (60ba3f9) 154.7 %, at tt (d76cfa9) 11.8 %. At ff: the lock-mode deck's start is off its own lock (the ACQ switch inside the
hold moves VC and VZ; the deck drifted -6.5 ps a cycle before the step, pllsim -7.8 ps from the
deck's state, and pllsim's run without the step moved -39 ps over the 8 edges), and the deck's
drift and pllsim's part by more than the step's recovery differs between them (the deck's raw
response moved 7 ps over the 8 edges). A lock-mode start at the deck's own lock in lock mode (a held
pre-run with ACQ low, as agree_pre does in acquisition) is the next attempt; it costs another
9.5 ns pre-run a corner.

Cost of the lock-mode deck (ngspice time, the machine loaded by other runs): tt 363 s (2300f7a),
ff 424.5 s (76d1252): about 6 to 7 core-minutes a corner, about 20 for the three corners (the
issue's allowance for its benches).

Runs (bench agree, schematic, the deck against pllsim; figures in the report of this change and in
doc/results.md after the next whole run):
- tt, e5247bd (the figure before, 2026-12-21): old figure 7.81 %.
- ss, d96936d (acquisition only, responses with their drift, 2026-12-21): deck 62.2 /us, model
  58.6 /us, 6.18 %; old figure 6.75 %. ff, d96936d: deck 57.2, model 56.9 /us, 0.62 %.
- tt, d76cfa9 (the form committed: responses to the step alone; 2026-12-21): acquisition deck
  59.05 /us, model 55.29 /us, 6.81 % (rms residues 0.44 and 0.36 % of the step); lock mode deck
  9.95 /us, model 11.12 /us, 11.76 % (pin low from 5.4 ns). plots/agree_tt.png, agree_lock_tt.png.
- ff, 76d1252: acquisition deck 61.55 /us, model 60.26 /us, 2.14 %; lock mode 16.96 against
  12.05 /us, 40.7 % (above).
- ss, 60ba3f9 (the row's figure the acquisition mode's): acquisition deck 61.09 /us, model
  57.68 /us, 5.91 % (rms residues 2.17 and 1.01 %); lock mode deck 4.49 /us, model 11.43 /us,
  154.7 % (pllsim's drift without the step +6.3 ps over the 8 edges; the deck's response to the step
  alone, so taken, barely moves): the lock-mode start's drift again, worse than at ff.

Held pre-run in lock mode (the next attempt above; benches/model/measure.py agree_align): the
lock-mode deck now has its own held pre-run from the model's lock with the ACQ pin low from 1 ns
(AGREE_ACQ_LOW_AT) in the pre-run and the deck, which gives the deck's frequency in lock mode against
the model's curve and VC's and VZ's moves through the hold in lock mode; the lock-mode deck starts
so moved and leaves its hold at the model's lock, pllsim from the deck's state at edge K0. Bench
agree (schematic against model, `signoff sim signoff/alpcap.toml agree`, blocks of main 3bf2948,
measure.py of 6ba258e, 2026-12-21):
- tt: acquisition 5.996 % (the row's figure, unchanged); lock mode deck 8.95 /us, model 11.08 /us,
  23.79 % (the deck at edge 2: phase error 8.58 ps; pllsim's drift without the step -1.36 ps over
  the 8 edges; the model's VC less the deck's -0.04 mV in lock mode, -0.09 mV in acquisition).
- ss: acquisition 5.958 %; lock mode deck 4.53 /us, model 11.43 /us, 152.66 % (the deck at edge 2:
  13.25 ps; pllsim's drift without the step +10.75 ps; delta -0.52 mV in both modes).
- ff: not run (its agree run is about 35 minutes).
So the start was not the cause: from its own held lock-mode state the deck's lock-mode gain still
reads 2.5 times below pllsim's at ss and 1.24 times at tt. The lock-mode gain is Ip Rz KVCO / N
times the pulsed differences' share (1 + A - B, about 0.1 of Ip): a difference of 0.04 of Ip
between the deck's pumps and pllsim's tables (bench model's pump deck at VMID, codes at the
corner) moves it by 40 %, so the next step is to compare D_UP and D_DN of the deck at its lock
(the pump deck at the deck's own VC and VZ with the agree codes) with pllsim's. Lock mode stays
printed (lock_gain_error_pct), not judged.
Cost: the lock-mode pre-run took 46.0 s at tt and 39.5 s at ss (agree_lock_pre_s), the lock-mode
deck 261.6 and 244.4 s; agree's decks 666 s at tt and 701 s at ss in all (machine shared with
other runs).
