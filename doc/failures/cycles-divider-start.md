# cycles: the divider's first periods from power-up broke the start in lock

What failed: bench cycles at tt on main with the 160-device divider (h/loop2 f9c97a5, main 5f1cb70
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
