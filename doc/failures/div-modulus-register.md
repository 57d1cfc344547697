# div: the modulus split between two cycles at ss (F6), and the modulus register

What failed: in the design review (F6), the first cut at ss, 5.5 GHz, with the modulus changed every
output cycle divided 24 as 8 or 12 and 16 -> 15 as 23. M4..M0 went straight from the pins to the
cells; every bit had to be in place by the second CKP rise after the one that launched DIVOUT
(doc/failures/div-modulus-window.md), and the MASH's 50 to 200 ps after DIVOUT, plus the pins' own
edges, came later than that at ss.

Cause: the cells read their bits at different moments of the cycle (cell i when its C_i is high, one
period of its own clock after C_i rises: p0 at the second CKP rise after DIVOUT's launching edge, p1
at the next A0 rise, p2 and p3 later still, and the range bits at every A1 and A2 rise). A bit that
arrives after cell 0 has read p0 but before cell 3 reads p3 splits the new modulus between two cycles.

Fix: a modulus register of five flip-flops inside the divider, clocked by C1 (the same node that
drives DIVOUT, through one inverter each), so it loads M4..M0 at DIVOUT's rising edge, the edge on
which the MASH changes M. The value the MASH sets after DIVOUT rise k is loaded at rise k+1 and sets
the interval from rise k+1 to k+2: a fixed latency of one output cycle. A cycle model of the chain
(a short Python script, not kept: 5000 random sequences of 7..24 from 256 initial states, and every
triple a -> b -> c) divides every interval right when the register's outputs settle before the
second CKP rise after C1's launching edge, and fails every sequence when they settle one CKP period
later; so the register path (CKP -> A0 -> C1 -> RCK -> register -> cell 0's first stage) has two input
periods. The window for M is then the whole output cycle less the register's setup and hold around
DIVOUT's rise, and benches/div.sp changes M at both ends of it.
