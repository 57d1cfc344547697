# settle: a long run stops at random ('cause unrecorded')

What failed: bench settle at tt (commit 5377967, 2026-12-20): the fractional case stopped at 788.07 ns
of 1135 ns, after 398 s, with "Timestep too small; time = 7.88068e-07, timestep = 1.25e-22: cause
unrecorded", in the middle of a DN pulse (VC falling about 0.3 mV a ps). The integer case of the same
run and the earlier integer run (same settings) ran their 1135 ns to the end.

Cause: not proven. The likeliest, read from ngspice's d_osc code model (src/xspice/icm/digital/d_osc/cfunc.mod of the imr/ngspice
repository): at each analog time point the d_osc recomputes its next edge as T(1) + (1 - dphase) / f,
with f taken from VC at the new time point, and queues an event there when that is after the current
time. When a time point lands on an edge that was queued at the previous point, the recomputed edge
can lie a rounding error after it (time is resolved to about 2e-22 s near 1 us), and ngspice must then
take a 1e-22 s step: below its least step, so the run stops. VC moving within the step (a pump pulse)
makes the recomputed edge differ from the queued one. Which edge hits it depends on the time points.
The whole transistor deck of bench cycles, which has no d_osc, also stopped once with "cause unrecorded"
(at REF's first edge at ff: cycles-ff-first-edge.md), so the d_cosim hookup's events are the other
candidate.

Fix (a workaround in the bench): a run stopped with "cause unrecorded" is repeated with the largest step
3 % shorter (97 ps), then 6 % (94 ps), which moves the time points; the bench prints the repeats
(CASE_retries) and fails on a third stop or on any other error. The repeat costs up to one more run.
Open: a phase model without the d_osc (an oscillator code model that queues its edge only when it
moves by more than a least step), which would need a compiled code model.
