# Model bench: the pump deck on the rebuilt pumps and bias

What failed: (1) a try of the bench model at tt on the rebuilt pumps and bias (835151f, merged at e15fdd6; in a copy outside the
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

Fix (third pass, 2026-12-20, measured with `signoff sim build/probe.toml m_pumps`, a scratch copy of
the bench running only this deck): no transient. The pump deck takes its tables from DC operating
points (the pump bench's operating point solves at every corner): VMID's source from two points, the
legs from a DC sweep of the output voltage (15 to 20 s). Three things on the way:
- At ff the first operating point failed (gmin and source stepping, then "trouble with node iref"):
  the filter instance that the deck carried for the presets' leakage has stacked off switches whose
  middle nodes only leakage defines at -40 C. Its leakage is now read in the lf deck (a DC sweep with
  both presets off), and the pump deck starts IREF at 0.3 V (.nodeset).
- The codes as DC sweeps through every code: each point after a code step needs gmin stepping
  (about 4 s a point in the pump deck: 256 trim codes would take 17 minutes). 33 parallel copies
  (one bias a code) in one operating point took 3 minutes. Kept: a smaller codes deck (bias, pump 1's
  small legs, pump 3's legs) walking short code lists (6 Ip, 10 trim, 5 fine codes) as DC sweeps of
  an index, about 40 s; the Ip DAC's codes are composed from each bit's ratio (its mirror stages
  multiply) and the trims' from their segments and bits (units add). Checked against direct readings
  at tt and ff: Ip codes 31 and 15 within 0.23 %, trim codes 255 and 127 within 20 nA (0.3 of a
  step).
- The fine trim's zero-code residue now counts in leak_vz (it was left out).
Still open: the bench's whole cost (the oscillator and detector decks), see model/README.md.
