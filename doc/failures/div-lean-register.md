# div: a register of five static flip-flops where two latches and three dynamic flip-flops serve

What failed: the TSPC divider's modulus register (five div_ff, 60 devices, plus 4 in its clock
inverters) was a third of the divider's 206 devices, and the divider a third of the whole transistor
deck's device evaluations (the aim set for the divider's second pass: "a leaner divider pays in CI").

Cause: every bit was a static master-slave flip-flop, though the cells read the bits at two kinds of
moment. Cells 0 and 1 read P0 and P1 only while C1 is high (C0 = C1*A0 and the swallow term C1*P1),
that is in the first two or three input periods after DIVOUT's rise; cells 2 and 3 read P2, P3 and
the range bits (e2 = NOT(R3 + R4), e3 = NOT R4) late in the interval. The MASH changes M 50..200 ps
after DIVOUT's rise, inside the first group's reads, so those two bits need only hold while C1 is
high; the late bits must hold the old value for a whole interval, so they need two storage nodes.

Fix: R0 and R1 are latches (transmission gate and inverter) open while RCK (C1 through two
inverters) is low (R1 a bare transmission gate, whose node holds on cell 1's AOI gate); R2..R4 are
dynamic master-slave flip-flops (div_ms), rvt where a node holds for a whole output cycle (12 ns at
2 GHz, N = 24: about 1.4 nA a one-fin rvt gate at ss, 125 C, under 60 mV on 0.3 fF;
doc/sizing/tables.md). Register: 34 devices instead of 64.

Checked first in a cycle model of the chain (a short Python script run for this note, not kept:
the register as latches transparent while C1 is low for P0, P1 and flip-flops loaded at C1's rise for
P2..R4, available at the first or second CKP rise after C1's launching edge): every triple a -> b -> c
of 7..24 and 300 random sequences of 60 moduli divide every interval right; with five flip-flops the
same; one CKP period later every sequence fails. The same model shows why cell 3 keeps static
slaves: at N = 7 cell 3's clock A2 stops low with A3 = 0 and C3 = 1 in every state reached by dividing;
with A3 or C3 drifting there, 736 and 308 of the 5832 triples misdivide, with A3 held at 0 none.
Cells 1 and 2, whose clocks never stop, lost their keepers (div_ffd, 8 devices a flip-flop instead of
12). Divider: 160 devices instead of 206.

Transistor runs (bench div, `signoff sim signoff/alpcap.toml div --corner tt,ss` and `--corner ff`,
2026-12-20, netlist of commit fefe683): errors = 0 at every corner, at the top frequency (8, 6.6,
9.5 GHz) and at 2 GHz, 50 intervals each; p_div_mw 0.0078 (tt), 0.0071 (ss), 0.0093 (ff) and
t_ck_div_ps 26.8, 33.5, 22.0 at 4 GHz, N = 16 (the 206-device divider, same bench at tt, commit
f5c80f3: 0.0075 mW, 29.7 ps). At ff and 125 C, where off current is largest (11.7 nA a fin, pmos lvt,
doc/sizing/tables.md ff_125c), `--corner ff --at temp=125` (make div-ff-125, commit 628a972): errors = 0
at 9.5 and 2 GHz, 0.0111 mW, 23.7 ps.

Side effect, open for the loop bench: from lock_tt's start (every node at 0 V, uic) the keeper-less
register settles at 00000 within 0.1 ns, so the first DIVOUT intervals are 3 and 4 periods until C1's
first rise (1.0 ns) loads the pins' 16, then 8, then 16 from 4.4 ns on; the 206-device divider powered
up at 15 and gave 16 from its first rise after 1 ns (3.76 ns). lock_tt's phase0_ps goes from +342 to
-2408 (its first DIVOUT rise after 1 ns is now the power-up one at 1.0 ns): REF's first edge in
benches/loop_tt.inc (tref0 = 3.4 ns) was placed for the old divider and is the loop deck's, not the divider's, file.
