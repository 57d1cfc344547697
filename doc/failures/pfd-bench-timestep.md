# pfd and wdet benches: runs that stop at ff, and skews that move with the step

**What failed.** (1) benches/pfd.sp at ff with a 5 ps step limit stopped at REF's first edge,
"timestep too small, trouble with node ref" (1.02 ns), also with gear, a 1 kohm source, 5 fF on
the node, a kit buffer in front (then on its input), rshunt, gmin or itl4 changed. With a 2 to
4 ps limit it ran, then stopped at 17 ns or 39 ns on "vtz7#branch", the 0 V source tying a trim
bit of the bias block to VDD. (2) With a 4 ps limit the pair skews differed from a 1 ps run by up
to 0.3 ps (DN against DN3 falling at ff: -0.76 against -0.47 ps; 0.5 ps steps gave -0.50).

**Cause.** (1) Not found in the circuit: the stop moves with the step limit and not with the
node's time constant, so it is the solver's, on the OSDI BSIM-CMG devices at -40 C. (2) The
crossings are interpolated between steps; a 0.5 ps figure needs steps well under the edges'
curvature.

**Fix.** The benches tie codes and modes to the rails in the instance lines (no 0 V sources),
set abstol = 1e-10 (as the loop decks do), ramp the supplies from zero (uic), and limit the step
to 1 ps in benches/pfd.sp (the skews). benches/wdet.sp (windows judged to 2 ps or coarser) runs
at 3 ps, which at ff also stopped at one of REF's edges (216.7 ns); at ff it takes 1 ps, which ran
past the bench's 30 minutes, then 2 ps. Open: the loop decks run at 5 ps; at ff they may meet the
same stop.
