# Bench agree: the operating point of the bias, pumps and filter did not solve at some VC

What failed: `signoff sim signoff/alpcap.toml agree --corner tt` (uncommitted work, later merged at bf8a9c7; the run's own commit is not recorded;
2026-12-21): the agree_op deck (bias, three pumps and filter with VC and VZ held, the detector's
outputs at rest), whose operating point starts the whole deck's bias and pumps, gave no operating
point: gmin stepping, then source stepping failed, then "Timestep too small; trouble with node
iref", every node NaN; each failure took about 100 s.

Cause: Newton's iteration at ngspice's default limit (itl1 = 100) did not converge from the
start and the fall-backs failed. The same codes (band 22, coarse 1, Ip 11, TS = TZ = 129, fine 255)
solved at VC 0.3257 V and failed at 0.32568 V and at 0.3336 V: the edge of a basin, not a circuit
fault. A `.nodeset` of the bias's outputs at the pumps deck's values did not help in all cases.

Fix (benches/model/measure.py, agree_op): `.options itl1=1000`. Copies of the failing decks
(a scratch copy, tt) then solved at VC 0.3336, 0.32940, 0.32568, 0.3100 and 0.3500 V, about 5 s each. If it
fails again, the deck is tried with the bias's outputs set near the pumps deck's values, then with VC
and VZ 1 mV either side (the whole deck's own .ic of VC and VZ stays the start's).

Then at ff (`signoff sim ... agree --corner ff`, commit bc836ec, 2026-12-21): with 1000 iterations
the first try (VC 0.36253 V) and the second (.nodeset) failed, about 2 minutes each, and the third
(VC and VZ 1 mV higher) solved; for the whole deck's own start (VC 0.36418 V) all four failed and the
bench stopped ("no operating point in 4 tries"). A copy of the deck at VDD/2 failed as well; copies
without the filter solved in 4 s at 0.36253 and at 0.36418 V. Cause: the filter's preset stacks'
middle nodes float between two off devices (as measure_lf's comment says of the pumps deck at ff).
Fix: the second try leaves the filter out; its two middle nodes (0.15 fF each) then start the whole
deck at 0 V, VC and VZ at their own .ic. At tt and ss the first try solved in the final runs.

Open (from the pending list, where it failed nothing): the filter's preset-switch stacks leave middle
nodes floating between two off devices, and at ff an operating point of bias, pumps and filter failed
in four tries; agree tries without the filter; other operating-point decks at ff may meet it.
