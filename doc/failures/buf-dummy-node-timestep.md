# buf: a bare dummy node stopped the transient ("timestep too small")

What failed: the oscillator with its buffer and the 20 fF spine stopped within a few ns with
"Timestep too small ... trouble with node xv.ra1" (tt, .tran max step 5 ps), and at other step
settings at other times (0.6 to 8.6 ns). The loop decks stopped the same way. The named node was a
red herring: the oscillator alone, or with the divider alone, ran; with the buffer it stopped.

Cause: the buffer's dummy inverter on INN (there to balance OUTP's and OUTN's loads) drove a node
carrying nothing but its 0.15 fF wire load. Its edges were so fast that Newton failed at every step
size ngspice tried. abstol, rshunt, gmin, vntol, itl4 and gear did not help; a load on that node did.

Fix: the dummy's output carries 1 fF (standing for the 14-fin gate that the real first stage drives),
so its edge is like the real path's. A rule for every block: no internal node is left with only its wire
load where a strong device switches it.
