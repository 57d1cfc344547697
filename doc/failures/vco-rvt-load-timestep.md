# osc_tt: "timestep too small" at a 2 ps maximum step

What failed: with the buffer and the divider stand-in on the outputs, many 3 ns points of
benches/osc_tt.sp stopped with "Timestep too small ... trouble with node xvco.ra1" (125 of 161 runs
at tran 2p), so their frequency was not measured. The same vco without the stand-in loads ran
through. Switching the stand-in from rvt to lvt devices or to method=gear made a single point pass but
did not fix the sweep (gear failed on a four-point test too); loosening gmin/abstol did not help.
Cause: not found. It shows only with the output loads, and only at the 2 ps step.
Fix (workaround): tran 1p, which ran the same four-point test with no failure; the bench marks any
point whose measurement fails with f_ghz < 0 (a failed meas would otherwise keep its old value).
Open: the whole-loop deck must use a step of 1 ps or less near the oscillator, or this returns.

Later: the cause was the buffer's dummy inverter, whose output carried only its 0.15 fF wire load
(doc/failures/buf-dummy-node-timestep.md). With 1 fF there, the oscillator with its buffer and the
divider ran at a 5 ps maximum step (a 10 ns run with VC ramped, tt), and so do the loop decks.
benches/osc_tt.sp still runs at 1 ps; it was not rerun with the fixed buffer.
