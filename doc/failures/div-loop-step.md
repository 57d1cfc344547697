# div and the loop deck's largest step: a larger step does not pay, and 10 ps stops without any divider

What failed: the whole transistor deck (lock_tt) stops with "Timestep too small ... cause
unrecorded" at a largest step of 5 ps or more, where the divider's TSPC nodes swing 0.3 to 0.4 V in
one step (doc/failures/loop-tspc-timestep.md); the divider's second pass aimed at a divider that lets the deck run
at 8 to 10 ps.

What was run (tt, 20 ns of the deck, copies of the run folder of
`signoff sim signoff/alpcap.toml lock_tt --corner tt --at tstop=20n` with only the divider's netlist
and the .tran line changed, in a scratch folder, not kept; the machine shared with other runs):

| divider in the deck | largest step | end | time points | wall |
|---|---|---|---|---|
| TSPC divider of main (206 devices) | 4 ps | 20 ns | 6147 | 127 s |
| same | 8 ps | stopped at 0.73 ns | - | - |
| same, wire loads on the TSPC cells' internal nodes | 8 ps | stopped at 1.25 ns | - | - |
| none (gate loads on OUTP/OUTN, DIVOUT held) | 4 ps | 20 ns | 6453 | 111 s |
| none | 6 ps | 20 ns | 6423 | 117 s |
| none | 8 ps | 20 ns | 6666 | 113 s |
| none | 10 ps | stopped at 3.42 ns, in the PFD's REF input inverter (rb1) | - | - |

A small deck (oscillator, buffer with the 20 fF spine, divider, PFD; VC held; VDD ramped in 200 ps;
ngspice 45, trap) showed the same: with the divider at 8 ps it stopped at 0.56 ns with the TSPC cell's
nodes (xtc.y, w, v) moving 0.4 to 0.5 V in the last step; with wire loads on the TSPC nodes at 0.83
ns; with 1 fF on every stack node at 0.60 ns (then C0B, A0B and the buffer's o2 moved most); without
the divider it ran 20 ns at 8 ps, stopped at 10 ps in the buffer's first inverter (o1, 0.38 V in one
step) and at 20 ps in the PFD's REF inverter. itl4 = 30 or 100, abstol, vntol, reltol = 1e-4 and
chgtol = 1e-15 left the stop where it was; gear and xmu = 0.2 stopped earlier; trtol = 1 later.

Cause: the step at which a run stops is set by whichever node swings about 0.35 to 0.5 V within one
step, in any block: the TSPC cell's stack and precharge nodes are the fastest (5 ps), the oscillator
buffer's and the PFD's REF inverters next (10 to 20 ps). Every retry after the failed step fails too,
down to a step of 1e-23 s, at a fixed time whatever the Newton options, as if the failed attempt left
a state that no smaller step recovers from (an ngspice/OSDI matter; not traced further). And the
deck's time points are not set by the largest step: without the divider it takes about 6450 points
in 20 ns at 4, 6 or 8 ps alike (the rejected points grow with the step), so the ring's, buffer's and
PFD's edges set about 320 points a ns.

Fix: none in the divider can buy a larger step that pays. The deck keeps its 4 ps (benches/loop_tt.inc
unchanged); what the divider can give is fewer devices, which cut the cost of every time point
(device evaluation is about 85 % of it): doc/failures/div-lean-register.md and spice/div.sp.
The TSPC cells now carry their wire loads (house rule; they had none). Measured side by side
(`signoff sim signoff/alpcap.toml lock_tt --corner tt --at tstop=20n`, both runs at once on the shared
machine, 2026-12-20): the 206-device divider (commit f5c80f3) 105.0 s, 6147 time points, 23265
iterations, 92.4 s load time; the 160-device divider (commit 628a972) 90.3 s, 6009 points, 21480
iterations, 78.8 s load time: 14 % less wall time, 7.6 % less load time an iteration.

With the 160-device divider (wire loads on the TSPC nodes; scratch copies as above): 5 ps ran 20 ns
(5293 points against 6009 at 4 ps) and 100 ns (27588 points, 658 s with another run beside it);
8 ps stopped at 3.21 ns, again at the TSPC cell's stack nodes (xtc.w 0.28 V and xtc.v 0.26 V in the
last step). So the wire loads move the divider's limit from 4 to 5 ps; 8 ps would need the TSPC cell's
edges slowed, which would make it weaker, and 10 ps stops in other blocks anyway.
