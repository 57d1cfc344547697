# lock_tt ran stale codes, and its hold test passed a drifting lock (review G10)

What failed (review G10, on main's lock_tt at tt): benches/lock_codes.inc had been generated before the
PFD's last two changes, and nothing regenerated or compared it: the deck ran band 21, Ip 13, TS 128,
fine 174, where the logic's calibration on today's blocks gives band 22, Ip 12, TS 130, fine 263
(`make lock-codes`, tt, 2026-12-21): 89 fine codes, about 23 nA into VZ, about 54 ps of static error.
That run held LOCK from 400.4 ns with the phase error rising 6.8 -> 8.5 ps over the last 10 cycles
(43 ps/us); the hold test (mean of the last 8 cycles under 20 ps, drift between their halves under
2 ps) passed it, while settle's rule (|mean| + |slope| x tau, tau = 570 ns) gives 32 ps against the
20 ps window. The deck tied the trim pins to fixed sources while the logic's retrim ran, and nothing
checked that the two agreed.

Cause: the codes were a generated file with no check against the design they stand for; the hold test
looked at 8 cycles against a drift limit with no time constant in it, so a lock heading for a static
error far outside the window (the integral tail, tau = Rz x 10 Cz) passed as long as it moved slowly;
the logic's codes are not on d_cosim's 16-bit output vector (ivlng carries at most 32 bits, 37 would
be needed), so the pins could not follow them.

Fix:
- Codes: `make lock-codes` regenerated benches/lock_codes.inc (band 22, Ip 12, TS 130, TZ 129, fine 263,
  VC = VZ = 0.3341 V, tau_lock 570 ns). The model bench at tt runs the same calibration on its own
  measurement (pllsim lock-codes, about 7 s) and fails when the file differs: band, coarse, Ip, TS, TZ
  exactly, fine within 2 codes (the fine trim's dither by a step about its equilibrium, and the
  settled median's step), VC and VZ within 2 mV, tau within 2 % (benches/model/measure.py,
  lock_codes_compare; tests/model/test_lock_codes.py). The file's pin sources, its code_* parameters
  and the logic's run arguments must agree with one another, or the read fails.
- Hold: settle's rule in the deck over the cycles after LOCK's last rise (at least 8), phase_held_ps
  against lock_tt's 20 ps, part of lock_flag (benches/loop_tt.inc; tests/model/test_lock_tt_judge.py
  runs the deck's control section on mock sources with known mean and drift, both signs).
- Trim pins: the logic runs inside benches/lock_cosim.sv, whose output bit 14 rises (and stays) when any
  of the logic's codes leaves its run arguments after the warm start; the deck reads the pins' codes
  at the end against the same codes; pins_differ = 1 fails lock_flag (tests/model/test_lock_cosim.py
  plants a stepped, an X and a one-cycle code).

Result (lock_tt at tt, 2026-12-21, schematic; runs A and B side by side, commit 979b481's deck and
the same with KLU, which is commit 89199ba's deck: doc/failures/loop-deck-speed.md, ninth finding):
lock_flag 1 in both; ACQ off at 324.38 ns, LOCK at 388.37 ns (12 ns earlier than with the old codes,
400.4 ns), 14 cycles judged after LOCK: phase error mean 3.29 ps, drift 6.98 ps/us, held 7.27 ps by
settle's rule (against 20; the old codes' run gave 32 by the same rule, review G10); freq_error_ppm
2.08 (53.1 with the old codes, run b2); pins_differ 0 (pins read 1, 22, 12, 130, 129, 263; the logic's
codes never moved). The static error the model expects at these codes is 3.4 ps (pllsim lock-codes,
mean phase error over the last 64 cycles), the deck's mean 3.3 ps.

Seen and left open: the transistor loop locks with VC at 0.3257 V where the model holds lock at
0.3341 V (vc0), 8.4 mV lower, so the start's offset against the transistor lock is about 11.6 mV, not
20 (the deck starts at vc0 - 20 mV = 0.3141 V). The model's band table and the deck disagree in VC by
that much at band 22 (with the old codes, band 21, 0.352 V against 0.3549 V); the start still carries
a frequency offset, about 1.7 % rather than 3 % (the acquisition takes 311 ns from the release).
