# osc: three of nine runs stopped after the leaner divider

What failed: the clean-clone CI check of commit 06c591f (`signoff run`, 2026-12-21): bench osc stopped
with "Timestep too small" at tt -40 C (36.6 ns, trouble with node vc), ff 25 C (15.4 ns, node k0) and
ff -40 C, so range_low, range_high and band_overlap had 6 of 9 runs; the rows were met at all nine
with the 206-device divider (commit f03d533, doc/vco-datasheet.md).

Cause: the osc deck loads the ring with the divider's first cell; the 160-device divider's TSPC cell
(doc/failures/div-lean-register.md) holds at a 5 ps largest step at 4 GHz but not at the 10 to 15 GHz
that the top bands reach at ff and at -40 C, where 5 ps is a third of a period (as in the loop deck,
doc/failures/loop-tspc-timestep.md). The named nodes are where Newton gave up, not the cause.

Fix: largest step 4 ps in benches/osc.inc. Runs with it (scratch copies of commit 4e9ab15, 2026-12-21,
`signoff sim ... osc`): tt -40 and ff at -40, 25 and 125 C ran through at 4 ps and at 3 ps (range_low
at most 1.98 GHz, range_high at least 10.99 GHz, overlap at least 35.4 %); and at 4 ps the other five:
ss at -40, 25, 125 C, tt at 25 and 125 C ran through. Over all nine at 4 ps: range_low at most
1.98 GHz (ff 125 C), range_high at least 6.94 GHz (ss 125 C), adjacent overlap at least 22.9 % (ss
125 C), each row met. Not yet run in a whole `signoff run`.
