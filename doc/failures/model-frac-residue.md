# The fractional switch to lock mode left VZ off its mean (review R7, G7)

What failed: the residue at the ACQ switch (the frequency error over the 129 cycles after ACQ's
fall, Hann-weighted) was within 30 ppm on every integer-target step but 30 to 65 ppm on fractional
ones at tt and up to 230 ppm at ff (bench model, 32 steps; signoff/pending model-frac-residue).
pllsim with main's logic on the parameters of bench model at tt (blocks of main 3bf2948,
2026-12-21): worst +64.82 ppm (10 -> 11.705, the span's upper edge), six steps at 29.9 ppm or more;
on those of bench model at ff (same blocks and date): worst +153.43 ppm (10.26 -> 11.286).

Cause (pllsim's records, one a REF cycle, 10 -> 11.705 at tt): in acquisition pump 2 and pump 3,
and pump 1's charge through Rz, put each cycle's pulse into Cz, so VZ carries the MASH's pattern,
about 1 mV peak to peak there. When ACQ falls pump 2 and the large leg stop, and VZ keeps the value
of that cycle: 0.67 mV below its mean in that run, after a cycle with a -500 ps pulse. The locked
loop then takes that offset out with tau = Rz 10 Cz, and the phase error went 18 -> 110 -> 5 ps over
1.5 us: +65 ppm over the 129 cycles. The pattern follows S, the running sum of the predicted
offsets D (S = -(e3[k-2] - e3[k-3]), within +-1 period, mean zero). Not an early count: with
ACQ_CNT 200 the same step read +60 ppm.

Fix (rtl/lockdet.sv): the logic holds S, so in the fractional class ACQ falls, once ACQ_CNT hits
are in, at the first hit whose own cycle has |S| < 1/16 period and |D| < 3/8 period (lockdet_phase
gives it on PK_POS where PK_SGN is low, where no sign is tested; flags sampled on REF's fall, the
DIV edge that ends the last pulse before the switch), or 64 hits later if none comes. The integer
class is unchanged. tests/rtl/tb_lockdet.sv checks the switch point, the 64-hit fall-back, and
PK_POS against S summed from mash111's moduli at N = 10.26, 16.5, 19.91 and 12 + 2^-18.

Results (model; pllsim on the blocks measured at the corner; 2026-12-21; blocks of main 3bf2948):

| corner | run | residue, worst | steps at 25 ppm or more | worst lock time | +-300 ps cases |
|---|---|---|---|---|---|
| tt | pllsim model on bench model tt's parameters, the logic of this change | +24.27 ppm (16 -> 14.4) | 0 | 0.640 us (10 -> 11.705) | LOCK never rose |
| ss | bench model ss (`signoff sim ... model --corner ss`), the same files | +26.11 ppm (10.26 -> 11.286) | 1 | 0.604 us (10.8 -> 12) | LOCK never rose |
| ff | bench model ff, the same files | +95.89 ppm (10.26 -> 11.286) | 12 | 0.784 us (10.26 -> 11.286) | LOCK never rose |
| ff | main's logic on the same parameters | +153.43 ppm | | 0.972 us | |

Attempts (tt, the same parameters, one pllsim run each):
- ACQ_CNT 96 for every step: worst +53.19 ppm, lock time 1.080 us; ACQ_CNT 200: +67.96 ppm, 1.584 us
  (over the row's 1.5): the residue is not an unsettled acquisition.
- The switch point from |S| < 1/8 period on this cycle's flags: worst +48.39 ppm; the same one
  REF cycle later (the flags the hit test uses): +47.38 ppm; |S| < 1/16: +18.92 ppm (any D); the
  form committed (|S| < 1/16 and |D| < 3/8, since only three flags reach the detector): +24.27 ppm;
  |S| < 1/32: +24.27 ppm, lock time 0.692 us.

Open (ff): the lock mode's equilibrium itself differs from acquisition's. 10.26 -> 11.286 at ff:
VZ 0.363 42 V in acquisition, 0.363 69 V settled in lock (0.27 mV higher), the phase error +5 ps in
acquisition and -18 ps in lock: pump 1's large leg's mean current through Rz under the MASH's pulses
(about 140 nA at Rz 1.9 kohm) stops at the switch. Carrying it across needs charge into Cz at the
switch that the logic does not know (the fine trim could put it in; its size follows the corner, N
and VC), or pumps whose UP and DN legs match over the MASH's pulse widths. R7's 30 ppm stays open
at ff; the lock-time row holds (0.784 us against 1.5).
