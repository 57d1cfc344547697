# Model bench: the pump deck on the rebuilt pumps and bias (open)

What failed: (1) a try of the bench model at tt on h/pump's blocks (835151f, in a copy outside the
worktree, 2026-12-20): the pump deck stopped at 1.8 ns, "Timestep too small ... trouble with node
iref" (0.1 ns largest step, gear, 50 fF on the IREF pin); before that, cp2's new DZ port had no net
in benches/model/measure.py. (2) After main took the rebuilt blocks (merge 117b87a), the pump deck
with a 10 ps largest step and 200 ns of settling (commit 0891286) took 24.3 minutes at tt (one
transient of about 1.06 us through 13 output levels and 11 code sets); the oscillator deck, now 12
transients for the vco's four coarse codes, 4.6 minutes; signoff stopped the bench at its 30-minute
limit during the detector deck: no figure.

Cause: the rebuilt bias starts slowly from power-up and needs a 10 ps step there
(doc/failures/bias-start-settling.md); at 10 ps the pump deck's whole microsecond costs far more
than the bench's budget.

Fix: DZ is wired (cp2 held at the output's voltage, cp3 its own), and the deck writes only the bias
nets the bias has. Open: the pump deck needs its start in a short 10 ps transient and the rest at a
larger step (two transients, the second started from the first's state), or its tables from the
pump helper's own benches (pump, charge, dac) run inside this script. The rows have no figure on
main's rebuilt blocks until then.
