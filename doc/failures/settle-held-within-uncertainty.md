# settle: the passes at ss and in the fractional case lie inside their own uncertainty (review G12)

What failed: bench settle's lock_flag judges |mean| + |slope| x tau of the phase error over the last
32 cycles against 30 ps (integer) or 500 ps (fractional). At ss (e5247bd, 2026-12-21, schematic;
oscillator and divider the phase model) it held 28.05 ps of 30, 22.6 of it the extrapolated tail,
with a preset fine code (303) whose charge deck's standard error is 15 codes, 19.05 ps of static
error; the fractional case's 206.7 ps (review) included 178.9 ps of tail from a slope that the
MASH's own phase sequence scatters by about 195 ps/us. The comment beside the rule said the fast
pole's remainder "can fail a run, not pass one": false, a remainder of the other sign than the slow
tail's cancels the fitted slope.

Cause: (1) the fine code's error is not in the judgement; (2) the MASH's offsets are left in the
fractional case's phase error; (3) one pole, the slow one, stands for the lock-mode tail.

What the bench does now (benches/settle/settle.py, judge_g12; printed beside lock_flag, which is as
before): the residue is the phase error less each cycle's known MASH offset (the run's divisions
counted from the phase model's oscillator edges, aligned with rtl/mash111.sv's sequence from its
cleared state: exactly one alignment or the bench fails); both lock-mode poles come from the loop at
the case's codes (lock_gain: pump 1's and pump 3's lock-mode currents from an operating point, KVCO
from the band's table, Rz and Cz from lf_tau: wc = KVCO Rz I1 / N, wz = (1 - B) / (Rz Cz), the poles
the roots of s^2 + wc s + wc wz) and are fitted to the residue from two cycles after ACQ's fall to the
run's end; held = |e_inf|; honest_flag needs held + 2 sigma inside 30 ps in both cases, sigma the
fine code's error (fine_se_ps) and the fit's own standard error of e_inf together. The MASH's
offsets: the warm start shows M = NINT until the logic first reaches TRACK while the MASH already
runs, so the run's divisions follow its sequence from its fourth output on (tt frac: 3 unused); the
offsets are taken with zero mean (the sequence's cumulative sum less its mean over 65536 divisions),
so that the static error stays in the residue; a sequence that repeats within the run (78643 / 2^18
is 0.3 less 7.6e-7) matches at several shifts, which must give the same offsets.

Figures (schematic; oscillator and divider the phase model; 2026-12-21):
- tt int (bench run of 6c34427, `signoff sim signoff/alpcap.toml settle --corner tt`): lock mode at
  the lock's VC: I1 19.58 uA, B 0.8966, KVCO 5.75 GHz/V, wc 13.38 /us, wz 1.814 /us; e_inf -7.33 ps
  (standard error 0.08 ps, rms residue 0.02 ps; -7.28 and -7.38 with wc x0.8, x1.25); fine code 301,
  its error 4.78 ps: held + 2 sigma 16.9 ps, inside 30. lock_flag 1 as before (held by the old rule
  from the last 8 cycles' -1.5 .. -1.8 ps).
- tt frac (the same run; its judgement stopped in the first form of mash_offsets, which required the
  divisions to follow the MASH from its first output; the waveform re-judged with 7e98f9b's code):
  the phase error's drift over the last 32 cycles -314 ps/us, the residue's -23.7 ps/us (mean 26.3
  ps; the old rule on the residue 39.8 ps against 206.7 on the raw phase error); both poles fitted
  over 46 edges: e_inf -20.0 ps with a standard error of 28.2 ps (rms residue 5.5 ps: the loop's own
  ripple from the MASH's pulses), -32.7 and -9.8 ps with wc x0.8, x1.25: held + 2 sigma 77.3 ps, not
  inside 30. The fractional run's lock-mode stretch (46 edges) is too short for the fit to place the
  held error.
- tt, the final code (bench run of ce0414e, 2026-12-21, 1211 s): int as above (e_inf -7.33 ps,
  held + 2 sigma 16.89 ps, honest_flag 1; lock_flag 1, 12.54 ppm); frac: the MASH's offsets aligned
  from division 17 with 3 outputs unused, residue drift -23.7 ps/us, e_inf -19.55 +- 28.03 ps, held +
  2 sigma 76.42 ps, honest_flag 0; lock_flag 1, 40.19 ppm.
- ss int: re-judged below. ff: not run with this code.

Re-judged from the ss run of e5247bd (its waveform, the fit code of this change, the operating point
at its codes: I1 21.07 uA, B 0.9023, KVCO 4.54 GHz/V, Rz 2280 ohm, Cz 36.0 pF): poles 1.317 and
12.32 /us, e_inf -20.88 ps (fit's standard error 0.25 ps, rms residue 0.03 ps; -18.35 and -22.91 ps
with wc x0.8 and x1.25), held 20.9 + 2 x 19.1 = 59.1 ps: over 30 ps. So lock_flag keeps its rule
(a met row may not fail), and the honest figures go to signoff/pending with this note.

What would make the fine code's error small:
- The charge deck's per-cycle charges at ss (same run): cycles 8 to 17 each -0.0626 fC (VC -0.0320,
  VZ -0.0306) to the fourth digit; cycles 18, 19, 21, 22, 23 jump by -0.39, +0.22, -0.39, -0.27,
  -0.27 fC. The mean of the last 16 (-0.124 fC) gives code 303; the steady cycles alone give about
  280. The loop itself, at 303, holds -20.9 ps: 0.044 fC a cycle too much at 0.1 I1 (2.1 uA) of
  pumped difference, 17 codes, so the code that nulls it is about 286: the steady cycles' figure,
  not the jumps'.
- A copy of that charge deck run for 48 cycles (its settings unchanged, ngspice on the copy, 102 s;
  not a bench): every cycle from 7 on reads -0.0640 .. -0.0622 fC, drifting by 0.0001 fC a cycle,
  except cycles 18 to 23 (-0.454, +0.284, -0.063, -0.456, -0.329, -0.332 fC) and 28 (-0.046): one burst,
  not a scatter that more cycles average down. The mean of cycles 24 to 47 is -0.0623 fC with a
  standard error under 0.001 fC (fine code 280, its error well under 1 ps): a charge deck of 48
  cycles averaging the last 24, or any stretch the burst misses, resolves the code to about a code,
  and the loop at 303 holding -20.9 ps (a null near 286) agrees with 280 to about 6 codes (4 ps).
  The same copy at a 20 ps largest step (197 s): no burst; cycles 6 to 47 read -0.049 .. -0.056 fC
  with three single outliers (+0.048, -0.086, -0.131 fC), mean about -0.050 fC (code about 275). The
  burst is the solver's at the bench's 100 ps step, and the charge itself moves by 0.012 fC (5 codes,
  about 3 ps) with the step: what the charge deck resolves is now the solver's step, not its scatter.
- The fine code from the loop's own static error (the fit's e_inf has a standard error of 0.25 ps:
  a fraction of a code), or the logic's own fine trim converging in the run (its fast walk after the
  first lock, made in rtl/finetrim.sv and rtl/seq.sv by another change), would take the charge
  deck's resolution out of the judgement.

Open:
- The bench's codes are still Ip 16 and TS = TZ = 0x80 with the charge deck's fine code, not the codes
  the logic's trims give at the corner: that needs the bench model's block measurement and pllsim's
  calibration inside settle (agree_codes does it for agree; the measurement decks cost about 4 to 8
  core-minutes a corner in the agree runs of 2026-12-21), not built here.
- The fractional case's held error needs a longer lock-mode stretch or a residue without the loop's
  ripple from the MASH (its response to the known offsets, from the fitted loop, taken out as well).
- lock_flag moves to the honest rule once it passes at every corner: at ss it needs the fine code's
  error under about 4 ps (held 20.9 ps at code 303; at the code that nulls it, held near 0 and the
  fine code's error alone is judged).
