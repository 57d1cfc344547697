# Model bench: the detector deck's operating point fails on main's new PFD and window detector

What failed: `signoff sim signoff/alpcap.toml model --corner tt` and `--corner ff` after merging
main at 5f1cb70 (the PFD of merge f5e10ab with identical output pairs and the window detector on the net pulse,
2026-12-20, schematic): the detector deck (pfd, cp1, cp2, cp3, bias, wdet, started from its
operating point with the bias nets as .nodeset) stopped at once: dynamic and true gmin stepping
and source stepping failed (singular matrix at xpfd's stacked nodes nd_dnb_a, nd_up_a and the
window detector's ramp capacitors), then "Transient op failed, timestep too small ... trouble with
node ref". No figure at either corner.

Cause: the new PFD and window detector hold state in static latches and stacked gates whose
middle nodes have no DC path at rest, so the whole deck's operating point has no good start; their
own benches (benches/pfd.sp, benches/wdet.sp) start from power-up with a 200 ps supply ramp (uic).
The deck cannot simply start from power-up either: the rebuilt bias settles for over 100 ns
(doc/failures/bias-start-settling.md).

Fix (benches/model/measure.py, pfd_deck): two parts. The bias, the three pumps and the held
outputs start at their own operating point (deck pfd_op: the detector's outputs at rest, ACQ on;
it solves as the pump deck's does), given to the transient as .ic; the PFD and the window detector
run on their own supply, ramped from 0 in 200 ps, from power-up (uic). Largest step as
benches/wdet.sp: 2 ps at ff, 3 ps elsewhere.
