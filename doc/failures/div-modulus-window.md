# div: when the cells read the modulus, and why the modulus latches were dropped

What failed: with DIVOUT taken from C0 (cell 0's mod output) and M4..M0 read straight from the pins,
a cycle model of the chain (every bit arriving at a given VCO edge after DIVOUT) divided correctly
only if the new modulus was in place by the first CKP rise after the one that launched C0 (then with
zero latency); one period later, cell 0 read p0 old and the upper cells new, and a change across a
range (e2, e3) split between two cycles. Against the MASH's 50..200 ps after DIVOUT, that holds at
2.5 GHz but not at 5.5 GHz. The first cut therefore held M in five static latches (50 devices plus a
window gate), and a cycle model of that scheme with DIVOUT delayed one CKP period still needed all
five latches.

Cause: the cells read their bits at different moments: p1..p3 and the extension bits before C0 rises,
p0 one VCO period after it, so no instant after C0's rise lies between all reads of one cycle and all
reads of the next.

Fix: DIVOUT is C1 (buffered), not C0. C1 rises two flip-flop delays after a CKP rise at every modulus
(CKP -> A0 -> C1), so its delay from CKP does not depend on the modulus. In the cycle model
(a short Python script, not kept: every bit arriving at the first, second or third CKP rise on its own, all 32 combinations, random sequences of 7..24), every bit may arrive
anywhere from the CKP rise that launches C1 up to the second CKP rise after it, each bit on its own,
and the value set then governs the interval that ends at the next DIVOUT rise: zero latency. A bit
arriving at the third CKP rise or later fails. The MASH's 50..200 ps after DIVOUT lands within 1.3
periods of the launching edge at 5.5 GHz (t_ck_div about 42 ps at tt). The latches and the window
gate (56 devices) are gone. benches/div_tt.sp changes M 100 ps after DIVOUT at 4 and 6 GHz (tt).

Later (F6 in the design review): at ss, 5.5 GHz, the MASH's changes arrived after that window, and
the divider now holds M4..M0 in a register loaded at DIVOUT's rise
(doc/failures/div-modulus-register.md). benches/div_tt.sp was replaced by benches/div.sp.
