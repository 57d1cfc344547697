# cycles: with the ring tuned through a resistor, the whole deck stopped at its first time point

What failed: bench cycles at tt (`signoff sim signoff/alpcap.toml cycles --corner tt`, commit
fe29610, 2026-12-21, schematic), the first run with spice/vco.sp the ring tuned through a resistor
(review G1): the band search (coarse 1, band 16), VC0 (0.3516 V, -253 ppm) and the snapshot ran, then
the whole deck stopped with "Timestep too small; initial timepoint: cause unrecorded" under both of
its settings (the default chgtol, then 1e-16), so the rows cycles_count and cycles_sign had no figure.

Cause: the whole deck starts from an operating point with every node of the snapshot held by .ic,
then releases them (doc/failures/cycles-start-kick.md). The new ring's snapshot holds, besides its
ring nodes, its low rail VS and the inner nodes d0..d2 of its resistor segments, each fixed at both
ends of a VC-gated device (Ntv between VS and d). In copies of the deck cut to 100 ps (ngspice on the
run folder's deck, tt): holding all of the snapshot stopped it; leaving VS alone out, or d0..d2 alone
out, stopped it too; leaving VS and d0..d2 out ran (VS then 0.358928 V at the held point against the
snapshot's 0.359315 V: its 800 fF and the resistor settle it from the ring's current). Leaving every
node of the ring out stopped it as well (the ring then starts from its balanced point). Why the held
resistor nodes leave no first step was not found.

Fix (benches/cycles/cycles.py): VS and d0..d2 of the oscillator are left out of the whole deck's .ic
(and f1, f2, the inner nodes under the fixed resistors of the ring of 3678423); every other node of
the snapshot stays in it. Result (cycles tt, the deck of this fix on fe29610's
blocks, 2026-12-21): count_error 0, correction_sign 1, first phase error 35.25 ps, the last three's
4.61 ps, VC's step over the first cycle +0.316 mV, no retry (234 CPU seconds); at ss and ff the same
(0, 1; first phase error 30.79 and 36.58 ps, no retry). On the ring of 3678423 and its filter (cycles
tt, commit b1e0735, 2026-12-21): count_error 0, correction_sign 1, first phase error 35.24 ps, the
last three's 3.05 ps, no retry.
