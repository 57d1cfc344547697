# settle: at ff the loop locks, then walks out of the narrow window (the preset fine code)

What failed: bench settle, case int, ff (`signoff sim signoff/alpcap.toml settle --corner ff`,
h/loop2 5bef02c, main 5f1cb70's blocks, 2026-12-20; schematic: pfd, cp1, cp2, cp3, lf, bias, wdet
transistors, oscillator and divider the phase model). ACQ went off at 288.7 ns and LOCK rose at
352.7 ns, but over the last 32 cycles of the 849.5 ns run the phase error sat at -74.1 ps (DIV early)
and still drifted -67 ps/us, WIN_N was low at every REF edge (0 of 33): lock_flag = 0;
freq_error_ppm = 79.5 (within 100). The 32 cycles right after LOCK: mean -25.3 ps, drift -202 ps/us.
The run stopped once at 4.86 ns (first comparison, "cause unrecorded", xtrtol 2) and ran with xtrtol 1:
2756 s for the loop deck (1061 s to LOCK), bench 2989 s.

Cause (the bench's, read from the figures): the preset fine code. The charge deck put the pumps' net
charge at zero phase error at -0.191 fC a cycle (-47.9 nA) and preset fine = 440 (0.260 nA a code),
but its per-cycle charges at ff wander and have not settled in 8 cycles: VC -0.08, +0.04, +0.22,
+0.21, +0.03, -0.23, -0.34, -0.10 fC; VZ +0.13, +0.25, +0.30, +0.28, +0.19, +0.10, +0.04, +0.02 fC
(the mean of all 8 has the other sign, about +0.13 fC a cycle). In lock the pumped difference is 0.1 Ip
(2 uA), so -74 ps of static error is about 37 nA, 140 codes, of the same order as that uncertainty
(settle-charge-resolution.md). At tt and ss, where the deck's per-cycle figures were steadier, the
loop held -6.6 and -2.0 ps.

Fix: open (one attempt recorded: this run). What the bench needs is a fine code that does not rest on
a few cycles of held-source current: the charge deck run until its per-cycle figure settles (a 24-cycle
copy at ff: see below), or the fine code from the loop's own lock-mode phase error, as the logic's fine
trim would find it. Not given SETTLE_FINE by hand: that would stand in for the measurement.

The 24-cycle copy of the ff charge deck (the run folder's charge.sp with 24 cycles, /tmp, not kept;
379 s): the per-cycle charges keep wandering with a period of about 8 cycles (VC -0.34 ... +0.37 fC,
VZ -0.26 ... +0.30 fC); their mean over cycles 8 to 23 is -0.032 fC a cycle (-7.9 nA: fine code about
286, not 440). 154 codes are 40 nA, about 80 ps of static error in lock: the -74 ps the loop showed.
Bench change (h/loop2 after 5bef02c): the charge deck runs 24 cycles and averages the last 16
(N_CHARGE, N_MEAS); not yet rerun in the loop at any corner (the deck costs about three times the
8-cycle one: 379 s at ff against 89 to 108 s). The wander itself (a period of about 8 reference
cycles, +-0.3 fC, with VC and VZ held) is for the pump and bias owners to read: a servo in cp1..cp3
or the bias ringing at ff would look like this.
Check of the changed deck at tt (`signoff sim ... settle --corner tt` with no case, h/loop2 2d4af06, 2026-12-20):
fine code 307 (-0.050 fC a cycle, -12.6 nA), against 297 from the 8-cycle deck that locked at tt;
the charge deck took 310 s (108 s before).
