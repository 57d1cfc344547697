# div: TSPC nodes in the slow cells leak away within a clock phase (closed)

What failed: the first transistor cut (all LVT TSPC flip-flops, one fin in cells 1 to 3,
benches/sizing/div_quick.sp, tt, 4 GHz, N = 16) never produced DIVOUT. A3 drooped from 0.72 V to
0.61 V in 1 ns while its clock was low; A2's low level sat at 0.17 V; a stage-1 node rose through
its off clock PMOS within half a clock-3 period.

Cause: ASAP7 off current is large against sub-fF nodes: about 140 pA a fin (lvt), 17 pA (rvt),
1.4 nA (slvt) at Vds = 0.7 V, tt, 25 C (a one-point .op run). On 0.3 fF that is about 0.5 V/ns for
lvt. Cells 2 and 3 are clocked at f/4 and f/8, so a dynamic node must hold for up to 2.4 ns at 2.5 GHz.

Fix: rvt alone was not enough (and not at 125 C). The divider now has no dynamic node: every latch
is held by a clocked feedback inverter (spice/div.sp, div_ff), and the modulus latches are gone
(doc/failures/div-modulus-window.md). A side effect: the .op now converges (dynamic gmin stepping),
so the benches run without uic. Not yet run at ss/125 C or ff/-40 C.

A first static cut used weak always-on keepers (rvt, l = 40n, one fin) to save four devices a
flip-flop; the one-fin AOI21 and TG could not write through them (the master node stopped at
0.27 V, DA0 at 0.36 V, tt), so the keepers are clocked: no ratio to size, at 16 devices a flip-flop.

Later: the figure above is off by a factor of 1000: 140 pA on 0.3 fF is 0.47 mV/ns, and even at ss
and 125 C (6.2 nA a fin, pmos lvt, benches/sizing/div_leak.sp) it is 21 mV/ns. So off current did
not make the droop seen in that cut (its cause was not found). Cell 0 is TSPC again (its nodes hold
for half an input period), and cells 1..3 keep static slaves with dynamic masters that hold for at
most seven input periods (spice/div.sp); benches/div.sp checks 2 GHz at ss, 125 C.
