# cycles: the divider's first periods from power-up broke the start in lock

What failed: bench cycles at tt on main with the 160-device divider (commit f9c97a5, main 5f1cb70
merged; `signoff sim signoff/alpcap.toml cycles --corner tt`, 2026-12-20; schematic, every block
transistors): count_error = 20 and correction_sign = 0. DIV's periods in the whole deck held 4, then 8
oscillator periods before the right 16; the first comparison had DIV 380.8 ps late (not the 40 ps
the bench sets), and the phase error then ran 1416, 2258, -1742 ... ps; VC fell 43.6 mV over the first
cycle. 44.46 ns in 355.5 s (whole deck), bench 420.8 s.

Cause: the whole deck started the oscillator, buffer and divider from power-up (only the other blocks
came from the rest deck's .ic) and placed REF's first edge against the constant-VC run's first DIV
rise. The divider has no reset (spice/div.sp, "Power-up"): its first periods depend on where its
register powers up, and the whole deck's (with the logic's modulus buffers on M4..M0 and the
detector's load on DIVOUT) did not repeat the constant-VC run's (M tied to the rails, 1 fF). The
count error and the sign came from the power-up periods, not from the divider in lock.

Fix (benches/cycles/cycles.py): "started in lock" now includes the divider: a snapshot deck runs the
oscillator, buffer and divider at VC0 from power-up to one divider period after their first DIV rise,
LEAD = 0.5 ns before the next, and every node of the three (xvco., xbuf., xdiv., OUTP, OUTN, CLKOUT,
DIVOUT) joins the rest deck's .ic of the whole deck (uic). DIV's first rise in the whole deck comes
LEAD after the start, REF's 40 ps before it; the run is 3.8 ns shorter (no power-up of the ring).

Result (commit 81d8cc9, LEAD = 0.5 ns, tt, 2026-12-20): count_error = 0 (every DIV period 16/16),
but correction_sign = 0: VC's step over the first comparison read -0.29 mV, because VC was still
relaxing from the start (0.3517 V at 0 s, 0.3509 at 0.5 ns, 0.3508 from 1 ns) when the window opened
0.1 ns before the first edge; the phase error itself fell 94.2, 97.4, 77.7 ... -0.2 ps. LEAD is now 2 ns.
Rerun (LEAD = 2 ns, commit eff9d6d, tt): count_error = 0, correction_sign = 1,
VC step +0.119 mV, phase error 94.3, 93.3, 73.2, 55.4, 40.0, 27.8, 17.6, 9.3, 2.9, -0.8 ps; the whole
deck 42.15 ns in 359.4 s, bench 438.2 s. The first error is 94 ps, not PHASE0's 40: DIV's first rise
in the whole deck comes about 54 ps after the snapshot run's (the detector's and the logic's loads on
DIVOUT and M4..M0 against the snapshot deck's 1 fF and rails); open, the sign and count don't need it.
