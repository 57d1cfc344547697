# loop: the whole transistor deck stopped at the divider's TSPC cell with a 5 ps largest step

What failed: the lock_tt deck (benches/lock_tt.sp) with the new blocks on main (TSPC divider, current-fed
oscillator, servoed pumps and bias), `signoff sim signoff/alpcap.toml lock_tt --corner tt`, stopped at
0.73 ns with "Timestep too small ... cause unrecorded" (its first-cut settings: trap, largest step 5 ps,
abstol 1e-10, start from power-up with uic). With VDD ramped over 1 ns it stopped at 4.12 ns instead.

Cause: at both stops the nodes that moved most in the last accepted step were the divider's TSPC
first-cell nodes (xdiv.xtc.w, xtc.v, xta.w: 0.3 to 0.4 V in one 5 ps step; found by writing every node
of a copy of the run's deck and comparing the last two time points; runs in a scratch folder, not kept). The
divider's own bench already needed a largest step of 4 ps (doc/failures/div-bench-timestep.md).

Tried (8 ns of the deck at tt, the machine loaded with other runs):
- `.options chgtol=1e-16` (5 ps largest step): runs, but 133 s for 8 ns (6788 time points): three
  times the first cut's 5.7 s per ns. With reltol = 2e-3 added, 119 s.
- gear: stopped at 3.2 ns.
- VDD ramped over 1 ns: stopped at 4.12 ns.
- largest step 4 ps: runs, 44 s for 8 ns (2463 points), 5.5 s per ns; 3 ps: 52 s.

Fix: the loop decks run with a largest step of 4 ps (benches/loop_tt.inc). The bridges' edges and
d_cosim's delay stay at 20 ps, above the largest step (doc/failures/rtl-cosim-smoke.md).
