# wdet_sr: wire loads on nodes the latch does not have

What failed: `signoff sim signoff/alpcap.toml lock_tt --corner tt` (2026-12-20, commit 1827e57) stopped
before simulating: "benches/lock_tt.sp: nothing but Cw_am1 is on the node am1, so it loads nothing".

Cause: the set-reset latch wdet_sr carried `Cw_am1 am1` and `Cw_am2 am2`, copied from the outer
window detector's list, whose NAND has two half stacks (am1, am2); the latch's own stack node is am.
Inside the subcircuit am1 and am2 were new nodes holding only their capacitor, and am had no load.

Fix: one wire load, `Cw_am am`, on the latch's stack node (commit after 1827e57). The window
figures measured before (benches/wdet.sp) had am unloaded by 0.15 fF on a latch's internal node;
the wdet bench was not rerun for this change.
