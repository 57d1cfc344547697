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
run's end; held = |e_inf|; honest_flag needs held + 2 fine_se_ps inside 30 ps, in both cases.

Re-judged from the ss run of e5247bd (its waveform, the fit code of this change, the operating point
at its codes: I1 21.07 uA, B 0.9023, KVCO 4.54 GHz/V, Rz 2280 ohm, Cz 36.0 pF): poles 1.317 and
12.32 /us, e_inf -20.88 ps (fit's standard error 0.25 ps, rms residue 0.03 ps; -18.35 and -22.91 ps
with wc x0.8 and x1.25), held 20.9 + 2 x 19.05 = 59.0 ps: over 30 ps. So lock_flag keeps its rule
(a met row may not fail), and the honest figure goes to signoff/pending with this note.

What would make the fine code's error small:
- The charge deck's per-cycle charges at ss (same run): cycles 8 to 17 each -0.0626 fC (VC -0.0320,
  VZ -0.0306) to the fourth digit; cycles 18, 19, 21, 22, 23 jump by -0.39, +0.22, -0.39, -0.27,
  -0.27 fC. The mean of the last 16 (-0.124 fC) gives code 303; the steady cycles alone give about
  280. The loop itself, at 303, holds -20.9 ps: 0.044 fC a cycle too much at 0.1 I1 (2.1 uA) of
  pumped difference, 17 codes, so the code that nulls it is about 286: the steady cycles' figure,
  not the jumps'. See the experiments below.
- The fine code from the loop's own static error (the fit's e_inf has a standard error of 0.25 ps:
  a fraction of a code), or the logic's own fine trim converging in the run (its fast walk after the
  first lock, made in rtl/finetrim.sv and rtl/seq.sv by another change), would take the charge
  deck's resolution out of the judgement.
