# wdet: windows far too wide with heavily loaded delay stages

**What failed.** With two 1.5 fF stages for the narrow tap and two 4 fF stages for the wide one,
benches/wdet_tt.sp put the window edges at about 42 ps and 165 ps (asked: 20 ps and 100 ps).

**Cause.** The line carries a pulse (t_rst + |error|, ~20 ps in lock), not a step: a slow stage
only passes a pulse long enough to swing it, so the tap's threshold is the stage delays plus the
pulse-width loss, well above the sum of small-signal delays estimated from the ring figure.

**Fix.** Capacitors swept against the measured edges (benches/sizing/wdet_taps_*.sp, then the bench):
0.5 fF per narrow stage and 2.8 fF per wide stage put the edges at 21 ps and 106 ps at tt.
The filtering itself is harmless: a pulse that dies in the line is a pulse inside the window.
