# settle: the pumps' net charge at zero phase error is below what the charge deck resolves

What failed: bench settle's charge deck (benches/settle/settle.py fine_code: the transistor blocks from
the rest state at VMID, aligned REF and DIV, lock mode, VC and VZ held by sources, the current into
the sources integrated over a cycle) at tt (commit 0957347, main 5f1cb70 merged, 2026-12-20) gave
per-cycle charges that wander: VC -0.012 ... -0.065 fC, VZ -0.165 ... +0.062 fC over cycles 0 to 7;
the last two cycles give -0.040 fC a cycle (-10.1 nA) and fine code 297. The same deck with a 20 ps
largest step (a scratch copy of the run folder, not kept) gave +0.167 and -0.009 fC over the last
two cycles (+0.079 fC a cycle: fine code about 176), and with 100 ps ran to 0.5 ns only.

Cause: the charge sought (a few hundredths of a fC a cycle) is below the solver's own charge
tolerance (chgtol = 1e-16 C, which these decks need to pass the first edges), and the integral of a
held source's current over a cycle is the small difference of large switching charges, so its last
digits follow the time points. At 0.247 nA a code (tt) and 2 uA of pumped difference in lock, 100
codes are 50 ps of static phase error: the uncertainty is not small against the 30 ps window.

Fix: open. The bench keeps the 4 ps figure (the earlier version, on the earlier blocks, locked at tt
with the code it gave) and the loop run shows what the code leaves (the phase error's mean over the
judged cycles). A measurement that integrates the net charge on a capacitor over many cycles, or the
logic's own fine trim in the loop, would not rest on the solver's charge tolerance.

Later (2026-12-21, the work merged at b19602a): the deck runs 24 cycles and averages the last 16, at the loop deck's
own solver settings (trtol 2, 100 ps largest step), and prints the standard error of that mean from
pairs of cycles (fine_se_codes, fine_se_ps). Figures and what they left in the loop: tt 300, ss 303
(standard error 15 codes, 19 ps), ff 234 (settle-ff-fine-code.md). The resolution is still the
solver's: at ss single cycles jumped by up to 0.4 fC, four times the charge tolerance, in VC and VZ
together. Still open.
