# The fractional lock detector counted on a window that the MASH crosses (review G7)

What failed: the review's fractional 10 % steps near N = 10 on CI's parameters: 11.4 -> 10.26 took
3.84 us at tt and 2.65 at ss and did not settle at ff in 6 us; 12 -> 10.8 took 1.86 us; 11.2 -> 10.08
did not settle. The model bench tried no such step (16 -> 17.6, 16 -> 14.4, 10 -> 11, 20 -> 18). The
same step with main's logic on the bench model's parameters at tt (2026-12-21): ACQ off 1.04 us after
the step, LOCK 1.10 us, although the loop had settled by 0.3 us.

Cause: the fractional class counted WIN_N of the analog fractional window (500 ps, the plan's value
typed into the parameter file), while the MASH moves each DIV edge by up to +-2 oscillator periods
(+-0.78 ns at N = 10.26): in a perfect lock some cycles lie outside it and restart the 48-cycle
count. A window wide enough for every cycle would let ACQ fall and LOCK rise with hundreds of ps of
real error (R7). And the lock timer's 64-cycle mean read the MASH's modulation as frequency error
(model-ppm-window.md).

Fix (rtl/lockdet.sv): the logic holds the accumulators, so it predicts each edge's offset.
lockdet_phase (DIV domain) sums m - N over the moduli the MASH gave, counted at the transistor
divider's latency (spice/div.sp: the value set after DIVOUT rise k divides the interval from rise k+1
to k+2): D = -(e3[k-2] - 2 e3[k-3] + e3[k-4]), within +-2 periods, mean zero. In the fractional class
a cycle is a hit when WIN_N is high where |D| < 3/4 period and EARLY has D's sign where |D| >= 3/8
period; every cycle meets one test or both. The sign test is a window that follows N (3/8 of 390 ps =
146 ps at N = 10.26, 77 ps at N = 19.9) and catches a real error in the cycles whose D lies between
the error and 3/8 period on the other side; the loop's own response to the MASH (pllsim at tt, 11.4 ->
10.26: 75 ps at most in acquisition, 17 ps in lock, after the prediction) stays inside it. The flags
are sampled on REF's fall and used a cycle later with WIN_N, WIN_W and EARLY delayed to match; the
integer class is unchanged. The bench's detector deck measures the fractional windows at the corner
(W0 high, a second ladder: 560 / 1640 ps at tt) and pllsim model refuses a parameter file without
them. tests/rtl/tb_lockdet.sv checks the class's rules and the flags against D summed from
mash111's moduli at N = 10.26, 16.5, 19.91, 12 + 2^-18 and integer.

Result (bench model: pllsim on the blocks measured at the corner; `signoff sim signoff/alpcap.toml model`,
tt at 8576904, ss and ff at 8173f77 (the same bench and logic), 2026-12-21; the runs of 31418f2
and 694e552 gave the same figures). 32 steps of 10 % within
one band near N = 10, 16 and 20, integer and fractional, up and down, and to the same-band span's
edges, each printed:

| corner | fractional windows (narrow / wide) | worst lock time | 11.4 -> 10.26 | 12 -> 10.8 | 11.2 -> 10.08 | residue at the switch, worst |
|---|---|---|---|---|---|---|
| tt | 560 / 1640 ps | 0.988 us (10 -> 11.705, span's upper edge) | 0.396 us | 0.452 us | 0.412 us | +62.6 ppm |
| ss | 560 / 1550 ps | 0.604 us (10.8 -> 12) | 0.424 us | 0.408 us | 0.496 us | +37.8 ppm |
| ff | 560 / 1640 ps | 1.008 us (12 -> 10.8) | 0.904 us | 1.008 us | 0.368 us | +229.7 ppm |

Four loops held at +-300 ps in fractional mode at each corner (N 10.26 and 19.91, a current out of VC
that acquisition can only hold with that error; it held +296 to +314 and -286 to -298 ps): LOCK never
rose and ACQ never fell in 10 us.

Open: R7's residue at the ACQ switch (the frequency error over the 129 cycles after the fall) stays
within 30 ppm on every integer-target step (at most 18.5 ppm at ff) but not on fractional ones: 30 to
63 ppm on a few at tt, up to 38 at ss, 42 to 230 ppm on most at ff, where the lock time then comes from
the integral path's tail (0.84 to 1.01 us, the row's limit 1.5). Its cause is not an early count: in
fractional mode the pumps' unequal UP and DN currents over the MASH's pulses hold a mean phase error
in acquisition (about 35 ps at tt on the step to the span's upper edge, VC 0.445 V) that differs from
lock mode's, so the switch moves the equilibrium and VZ must follow with tau = Rz 10 Cz (there the
error grew to 98 ps and the frequency swung to -341 ppm, back within 100 ppm by 0.99 us). The sign
test accepts such a mean error; a tighter one meets the loop's own response to the MASH (75 ps in
acquisition at N = 10.26). Not tried yet: a longer ACQ_CNT in the fractional class, and a fine trim of
the acquisition pumps' balance.

The detector deck reads the fractional wide window at ss as 1550 ps, in 4 ns and in 5 ns cycles alike,
below the 1600 to 1750 ps of spice/wdet.sp's header (benches/wdet.sp); the same deck reads the
integer narrow window low at ss too (signoff/pending, model-wdet-ss-window). The fractional class
uses the wide window only for loss of lock, where 1550 ps still holds the MASH's +-0.8 ns.

The settle bench's divider stand-in (benches/settle/phase_cosim.sv) took the modulus a cycle sooner
than the transistor divider; it now takes it at DIV's rise (the fractional class predicts from the
transistor divider's latency, and so would read the old stand-in's edges as a wrong offset). Its
fractional case at tt with this logic (`SETTLE_CASES=frac signoff sim signoff/alpcap.toml settle
--corner tt`, 694e552, 2026-12-21; transistors but for the oscillator and divider's phase model):
ACQ off at 337 ns, LOCK at 401 ns (357 ns on main), lock_flag 1, 53.9 ppm (40.2 on main), 63.5 ps
held against the 500 ps window, 730 s.
