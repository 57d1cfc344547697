# charge: the bench stopped at ff at REF's first edge, "timestep too small" at node ref (fixed in the bench)

What failed: benches/charge.sp at ff (review G3) stopped at REF's first edge, 3.42 ns, "timestep too
small, trouble with node ref". Its deck started from uic with VDD already at its full value and every
other node at 0 V, REF's first edge at 3.4 ns while the bias and the PFD were still slewing from power-up,
a 5 ps largest step, no abstol or chgtol setting, and 0 V meters in series with each pump's output.

What was tried (scratch copies of the new deck run through `signoff sim`, 2026-12-21, schematic):

| change | corner | result |
|---|---|---|
| supplies and held outputs ramped over 200 ps, REF held until the bias is at rest, abstol 1e-10, 20 ps largest step | tt, ff | stopped at 113 ps (ff) and 141 ps (tt), during the ramp, node ref |
| the same, chgtol 1e-16 | ff | stopped at 112 ps, node ref |
| the same, ramp over 2 ns | ff | stopped at 1.03 ns (VDD near 0.38 V), node ref |
| the same, only VDD ramped | ff | stopped at 114 ps |
| the same, 2 ps largest step | ff | ran the 2 ns |
| a breakpoint source with a corner every 4 ps over the first 240 ps, 20 ps largest step | ff | ran the power-up |
| with REF running from 2 ns and six breakpoint sources from -20 to +72 ps around each REF rise | ff | stopped at 4.014 ns, at REF's fall |
| breakpoints around both of REF's edges | ff / tt | ff ran 30 ns (57 s); tt stopped at 2.083 ns, 83 ps after REF's rise |
| nine breakpoint sources, -20 to +120 ps around each edge, chgtol 1e-16 | tt | ran 30 ns (45 s) |
| the same, 5 ps largest step, default chgtol | tt | ran 30 ns (86 s) |

Cause: not in the circuit. The stops come where a node moves fast (the supply ramp near VDD/2, REF's
edges, the PFD's reset 80 to 120 ps after REF's rise, as in the loop decks' stops: doc/failures/
loop-deck-speed.md) and the solver has grown its step over a quiet stretch: the Newton iteration on the
OSDI BSIM-CMG devices then fails at every smaller step too, and ngspice names the node with the largest
error, REF's (a 100 ohm node with gates only). Holding the step small where the edges are lets it pass.

Fix (benches/charge.sp): supplies and held outputs ramp from 0 over 200 ps with a breakpoint source
holding the step at 4 ps through the ramp; REF and DIV wait at 0 until 300 ns (the bias at rest:
doc/failures/bias-start-settling.md); nine breakpoint sources hold the step at or below 4 ps from 20 ps
before to 120 ps after every edge of REF; abstol 1e-10, chgtol 1e-16; every pump output held by its own
source (no 0 V meters). The bench's runs at tt, ss and ff at three VC points are in doc/pumps-charge.md.
