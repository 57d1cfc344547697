# settle: at ff the loop locks, then walks out of the narrow window (the preset fine code)

What failed: bench settle, case int, ff (`signoff sim signoff/alpcap.toml settle --corner ff`,
commit 5bef02c, main 5f1cb70's blocks, 2026-12-20; schematic: pfd, cp1, cp2, cp3, lf, bias, wdet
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
trim would find it. Not given SETTLE_FINE: that would stand in for the measurement.

The 24-cycle copy of the ff charge deck (the run folder's charge.sp with 24 cycles, a scratch folder, not kept;
379 s): the per-cycle charges keep wandering with a period of about 8 cycles (VC -0.34 ... +0.37 fC,
VZ -0.26 ... +0.30 fC); their mean over cycles 8 to 23 is -0.032 fC a cycle (-7.9 nA: fine code about
286, not 440). 154 codes are 40 nA, about 80 ps of static error in lock: the -74 ps the loop showed.
Bench change (after commit 5bef02c): the charge deck runs 24 cycles and averages the last 16
(N_CHARGE, N_MEAS); not yet rerun in the loop at any corner (the deck costs about three times the
8-cycle one: 379 s at ff against 89 to 108 s). The wander itself (a period of about 8 reference
cycles, +-0.3 fC, with VC and VZ held) is for the pump and bias owners to read: a servo in cp1..cp3
or the bias ringing at ff would look like this.
Check of the changed deck at tt (`signoff sim ... settle --corner tt` with no case, commit 2d4af06, 2026-12-20):
fine code 307 (-0.050 fC a cycle, -12.6 nA), against 297 from the 8-cycle deck that locked at tt;
the charge deck took 310 s (108 s before).

Outcome (2026-12-21, the work merged at b19602a, the blocks of main ad78778, whose detector changed after 5f1cb70):
- The 24-cycle charge deck at 4 ps (the run folder's charge.sp, `SETTLE_CASES=none`, ff): fine 287
  (-0.032 fC a cycle); the per-cycle charges still wander (VC +-0.35 fC with a period of about
  8 cycles, VZ drifting from +0.29 to -0.25 fC over the 24 cycles). At tt the same deck gave 298.
- The same deck at the loop deck's own settings (trtol 2, 100 ps largest step; a copy in a scratch folder):
  +0.0225 fC a cycle, fine 234 at ff; at tt -0.044 fC, fine 300. The single cycles' charges there
  alternate in sign (+-0.2 fC at ff: charge put on one side of a cycle's boundary is missing on the
  other), so pairs of cycles carry the scatter.
- The loop at ff with fine 234 (SETTLE_FINE set to that deck's figure while designing; run x_ff,
  the working state at commit 2b9f08d, gear at xtrtol 2 after the trap stop): ACQ off 288.8 ns, LOCK
  352.7 ns, the 32 cycles after LOCK at +1.48 ps mean, +3.6 ps/us drift, 2.8 ps held, WIN_N 33 of 33:
  lock_flag 1, freq_error_ppm 3.6. The 4 ps deck's 287 would have left about 53 codes x 0.26 nA =
  14 nA, some -27 ps more. So the charge deck now runs at the loop deck's settings (settle.py,
  CHARGE_OPTS), and the logic's fine trim drives the bias's fine pins from that code (phase_cosim.sv);
  within the run it does not step (512-cycle blocks).
- At ss the same deck gave fine 303 (-0.124 fC a cycle, standard error 0.038 fC from pairs: 15 codes,
  19 ps of static error): ten cycles sat at -0.063 fC, then six jumped by -0.4 to +0.3 fC in VC and VZ
  together, which carry the mean. The loop held (lock_flag 1) with 5.3 ps mean and a -27.6 ps/us drift
  over tau = 821 ns: 27.9 ps held, just inside 30. The median of the pairs (-0.063 fC, fine about 280)
  would have suited ss better and ff worse (about 263): neither estimator is right at every corner, and
  the deck's own scatter (15 codes at ss, about 20 ps of static error) is of the size of the margin.
Open: a fine code measured to a few picoseconds of static error needs a charge figure below the
solver's charge tolerance (settle-charge-resolution.md) or the loop's own fine trim run for thousands
of cycles; neither fits the bench's budget. Met at every corner in the runs listed in settle-cost.md.

Margins (from the pending list, where they failed nothing; the settle runs of commit f3793e5): settle_flag
is met at tt, ss and ff, but ss held 28.1 ps of the 30 ps window with a fine code whose charge deck
resolves 15 codes (19 ps) there, and the fractional case's 206.7 ps held (500 ps window) is mostly the
MASH's excursion in the drift fit (settle-cost.md).
