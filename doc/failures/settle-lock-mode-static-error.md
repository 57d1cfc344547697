# settle: ACQ goes off but LOCK never rises at tt (integer case)

What failed (bench settle, case int, tt, blocks as on main at 665c7c1, commit 5377967,
2026-12-20; schematic: pfd, cp1, cp2, cp3, lf, bias, wdet transistors, oscillator and divider the phase
model): N = 16, started 1.5 % high with DIV 288 ps late. ACQ went off at 299.6 ns (48 narrow hits); LOCK
never rose in the 1135 ns run. Over the last 32 cycles the REF-to-DIV phase error sat at 97 ps (DIV
late) and drifted by +61 ps/us, WIN_N was low at every edge; frequency error 59 ppm from DIV's periods.
lock_flag = 0.

Cause: the codes are the plan's: Ip 16, both pump-3 trims at mid-code 0x80, no fine code (the first-cut
bias has no fine trim). At mid-code the pumps leave a net -61 nA at zero phase error in lock mode
(benches/charge_tt.sp; model bench: about -62 nA), which in lock, where the pumped difference is 0.1 Ip,
needs about 110 ps of static phase error: far outside the 20 ps narrow window, so the lock detector's
16 hits never come after the mode switch (the same as lock_tt's attempt 1,
loop-lock-mode-vz-drift.md). lock_tt passes only with the sink trim preset at 0x40.

Fix: the fine trim into VZ (bias F0..F8, the pumps' redesign, F3/F4 of the review) and the
switching-charge repairs; the bench then presets the fine code where the pumps' measured net charge at
zero phase error puts it (benches/settle/settle.py, fine_code). Open until those blocks land in main.
The bench is not given the 0x40 preset: that would stand in for a trim the design doesn't have.

Later (same day, commit c420c56 with main 322dad2 merged: pumps and bias with the Ip DAC, segmented
trims and the fine trim into VZ, second-cut oscillator, TSPC divider, filter rescaled): the bench
measured the pumps' net charge at zero phase error in lock mode, -30.45 nA (-0.122 fC a cycle), and the
fine trim's step, 0.247 nA a code, and preset the fine code at 379. Case int at tt then locked: ACQ off
at 335.6 ns, LOCK at 399.6 ns and held, phase error over the last 32 cycles -1.2 ps with a drift of
0.07 ps/us, frequency error 0.88 ppm; lock_flag = 1 (run 977 s for 1137.5 ns). Met at tt for the
integer case; the fractional case and ss, ff were not run on these blocks before this note.
