# lock_tt: with the ring tuned through a resistor, LOCK rose inside the last 10 cycles and the flag failed a held lock

What failed: bench lock_tt (`signoff sim signoff/alpcap.toml lock_tt --corner tt`, commit fe29610,
2026-12-21, schematic; the ring tuned through a resistor, the filter rescaled to it, the codes of
`make lock-codes`: coarse 1, band 17, Ip 10, TS 128, TZ 121, fine 258, VC 0.340 V). ACQ fell at 348.4 ns
and LOCK rose at 412.4 ns (336.4 and 400.4 ns with the ring before it); the hold held (8 cycles after
LOCK, mean 0.79 ps, drift -3.3 ps/us, phase_held_ps 2.65 against 20), the pins equalled the codes
(pins_differ 0) and the frequency error was 9.4 ppm, but lock_flag was 0: the flag takes LOCK's lowest
level and ACQ's highest over the judged cycles or over the last 10 cycles (40 ns) if those are more,
and with LOCK rising 37.6 ns before the run's end (450 ns) those 40 ns began before LOCK's rise
(lock_low -0.033 V).

Cause: the deck's length, not the loop: the new loop acquires about 12 ns later (its acquisition
crossover at the calibration is about 10 % below the ring before it's, doc/failures/
loop-vcr-span-edge-gain.md), and 450 ns left 12 ns between LOCK's rise and the 10-cycle window's
start; the flag's two windows (8 judged cycles for the hold, 10 for LOCK and ACQ) make a run whose
LOCK rises in the last 10 cycles fail whatever it holds.

Fix (benches/loop_tt.inc): tstop 480 ns, so that LOCK's rise at about 412 ns leaves 7 cycles before
the 10-cycle window; the judge is unchanged. The run costs about 7 % more (30 ns of 450). The run of
the fix on the candidate ring was stopped at 304 ns to make room for the ring of 3678423. On that
ring and its filter (lock_tt tt, commit c2c6434's deck, 2026-12-21; codes coarse 3, band 15, Ip 11, TS
125, TZ 121, fine 260): ACQ off 340.4 ns, LOCK 404.4 ns, 17 cycles judged, mean 3.2 ps, drift
-21.4 ps/us, phase_held_ps 15.43 (against 20), pins_differ 0, lock_flag 1, 11.46 ppm.
