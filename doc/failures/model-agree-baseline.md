# Bench agree: the model drifted away from the deck's state before the step

What failed: the first run of the bench agree (tt, main's blocks at 665c7c1, 2026-12-20) compared
each REF edge's phase error in the whole transistor deck with pllsim's, pllsim started from the
deck's state at REF's edge 8 (VC 0.3483 V, VZ 0.3493 V, -28.2 ps). One cycle later they were 24 ps
apart, before any step; the run stopped at edge 36 (the model's run ended 2 ns short).

Cause: the model's oscillator table (vco with buf and div at fixed VC, the osc deck) gives 4.022 GHz
at the VC where the whole deck runs at 4.000 GHz: a 0.5 % offset (4.7 mV of VC) that the model's
loop then corrects on its own, slowly, over the whole run. And the deck was still settling from
power-up at the step (edge 15, 63 ns): +2.4 ps a cycle.

Fix: the bench compares responses to the step, not trajectories. pllsim runs twice from the deck's
state, with and without the step, and its response is the difference; the deck's response is its
phase error less its own at the edge before the step, which now comes at edge 20 (83 ns), after the
deck has settled. The offset itself stays a model error to report (the osc deck's VC and the
whole deck's differ in load and ripple), not a figure of this bench. Also: the model's run lasts two
REF periods past the deck's.
