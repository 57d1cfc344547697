# bias: every code of the DAC sweeps falls back to gmin stepping (open; worked round in the benches)

What failed: benches/dac.sp's DC sweeps (Ip DAC, trims, fine trim; review G3, G5) take about a second
a code at tt: the fine trim's 512 codes had never finished at tt (over 20 minutes), and 8 mismatch
seeds at three corners (bench dac_mm) would take hours.

What was measured (scratch decks through `signoff sim`, tt, 2026-12-21, schematic): the bias block
alone, with no pump, sweeping the Ip code from 14 to 18 in quarter codes took 9041 Newton iterations
for 17 points, about 530 a point, and ngspice's log shows "dynamic gmin stepping" at almost every
point; the fine trim from 0 to 8 in quarter codes 33384 iterations for 33 points (about 1000 a point,
0.6 to 0.9 s a point). None of these changed the count:

| change | effect |
|---|---|
| code bits moved in quarter steps of their swing between codes (a smooth code) | gmin stepping at every point still |
| itl2 = 400 (Newton iterations a DC point before gmin stepping) | the same 9041 iterations |
| abstol = 1e-11 | the same 9041 iterations, the same currents to the digit |
| rshunt = 1e12, then 1e10 | no fewer gmin steppings |

Cause: not isolated. The Newton iteration from the previous code's solution does not converge even
when the code changes by a quarter of one bit's swing; it is not a floating node (rshunt did not help)
nor the current tolerance. The suspects are the block's many regulated-cascode loops and the weak
inversion units on nA (BSIM-CMG through OSDI has no voltage limiting in ngspice's Newton loop).

With the pumps the deck measures through (bench dac, one point a code, commit 2ee60d8, tt, 2026-12-21):
the Ip DAC's 32 codes and the trims' 256 took about 19 minutes (about 4 s a code), and the fine trim
134 codes in the next 26 minutes (about 12 s a code), when the run was stopped: its 512 codes would
take about 100 minutes. The Ip and trim figures of that run were printed before the stop.

Fix (benches, not the design): bench dac (the drawn design, seed 0) still sweeps every code once (the
Ip DAC and trims in about 20 minutes at tt, the fine trim too slow for this pass); bench dac_mm visits, at each seed, every Ip code, and for the trims
and the fine trim only the codes around every carry of their upper bits and the groups at both ends
and around the fine trim's zero (32 trim codes at every seed, 23 fine-trim codes at seed 0 only:
benches/dac_mm.py says which), through a selector swept over a pwl table: about 5 minutes a seed at tt. Open: a bias block whose DC sweep converges point to point (find the loop that
makes Newton fail), which would let every code be visited at every seed.

Findings of the G5 study (scratch decks and benches bias_ipdac, bias_trim through `signoff sim`, tt, ss,
ff, 2026-12-21, schematic; doc/failures/bias-ipdac-study.md):
- False points. With ngspice's default tolerances (reltol 1e-3, vntol 1 uV) a DC sweep of a code source
  can return, at some codes, a point at or near the previous code's solution: the candidate trims' TS
  sweep at tt gave zero steps at codes 50 -> 51, 82 -> 83, 146 -> 147, 174 -> 175, each followed by a
  double step, and at ss (reltol 1e-5) 5.81630 uA at code 34 where an operating point at that code alone
  gives 5.87354 uA (the sweep's step -0.76 LSB, the true one +0.75). reltol 1e-5 with vntol 1e-9 gave
  the single points' values at every code at ss (monotonic; the same circuit read non-monotonic
  before). The drawn block's benches run at the default tolerances: their non-monotonic readings (TZ's
  -0.17 % of Ip in the first run, the fine trim's -0.36 nA at ss) may be such false points; not checked
  in this pass. The tighter tolerances cost the drawn block: at tt its Ip sweep took about 45 s a seed
  and some seeds found no operating point (bench bias_ipdac_mm, drawn_no_op_seeds).
- Node iref. The runs that stop name node iref (the drawn block's trim sweep at ss, bias_start with a
  50 ps step, the candidate Ip DAC at ff, seed 5 of the first mismatch script): the pin fed through
  1 Mohm from 10.3 V, with no capacitance. 50 fF at the pin let the candidate's ff sweep and its seeds
  run through; an ideal 10 uA source in place of the 1 Mohm changed neither the drawn block's time nor
  its gmin stepping. The same stop at the candidate trims' input (an ideal or 1 Mohm source into a
  diode, node ipz) was not cured by 50 fF.
- A transient in place of the DC sweep (the code's bits from PULSE sources, one code every 20 ns): the
  bias block alone over the 32 Ip codes took 40 s at a 20 ps largest step (1.2 s a code, code 16 at
  10.038 uA as the DC point); at 200 ps it stopped at the first bit edge (node iref). No faster than the
  DC sweep (0.3 s a code for the block alone).
- Operating points one code at a time (alter the code source, op, from the previous solution) cost
  about what the sweep does (bias_trim: 256 codes, two trims, 13 s at ss) and give the single-point
  values; bench bias_trim reads its codes that way.
Still open: the drawn block with the pumps at 4 s a code (every point through gmin stepping).
