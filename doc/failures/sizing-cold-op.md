# sizing: the delay chains' operating point failed at ss, -40 C

What failed: the sizing bench (benches/sizing/sizing.sp) through `signoff sim ... sizing --corner ss
--at temp=-40` stopped at the transient's operating point ("Transient op failed, timestep too small;
trouble with node in_lvt_l20_f1"), after gmin and source stepping had failed; tt, ss and ff had run,
and tt had already warned once of a singular matrix at an inverter's internal node.

Cause: not proven. At ss and -40 C the off devices of the 500-odd inverter devices carry almost no
current (rvt at 40n reads exactly 0 A a fin at Vgs = 0 there), so the matrix has next to no
conductance at nodes whose devices are off, and Newton's steps from the initial guess do not settle.

Fix: `option rshunt=1e15` in the control block just before the transient (not before the DC tables,
so no current figure carries it): 1 fS a node, at most 0.7 fA, nothing against the delays' currents.
The same deck at ss, -40 C then solved its operating point by gmin stepping and printed every delay
(by-hand copy of the run's deck, before the change was put in the bench; then `make sizing`).
