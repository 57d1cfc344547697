# lf: no operating point with VC and VZ floating behind off switches

What failed: the first filter bench (leakage and settling in one deck) stopped at its operating point
at tt ("Transient op failed, timestep too small ... trouble with node xs1.iref"), after gmin and source
stepping had failed. One bias block with one filter and the presets low failed the same way; with the
presets high, or without the filter, the same bias block solved by gmin stepping. The filter with VC,
VZ and VMID held by sources (the leakage part alone) solves, but only through ngspice's transient-op
fallback. The same preset switches are one of the two sources that doc/failures/loop-op.md found for
the whole loop.

Cause: with both presets off, VC and VZ (and the stacks' middle nodes) connect to the rest only
through off devices and capacitors: at DC they float on picoampere leakage, and Newton does not settle
there. With an operating point out of reach, a .ic on VC and VZ alone did not help.

Fix: two benches. benches/lf.sp measures the leakage at its operating point with VC, VZ and VMID held
(solves at every corner run: tt, ss, tt and ff at 125 C). benches/lf_settle.sp starts from power-up
(uic) with VC and VZ at their rail by .ic, like the loop decks; its first step is 5 ps, since with a
1 ns first step the bias block's start from 0 V failed at the first time point ("trouble with node
iref1"). Open: an operating point of the filter with the presets off (stage 2's .noise needs it).
