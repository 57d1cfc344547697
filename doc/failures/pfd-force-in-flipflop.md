# pfd: force inside the flip-flops (slower reset, pulse left on after release)

**What failed.** To save the force gating, a trial of the slimmed PFD moved FUP (FDN) into the
flip-flops: F high held QB low through a small n device and opened QB's reset pull-up through a p
device in series with it (68 devices). benches/pfd_tt.sp at tt:
1. With that p device 3 fins lvt and the pull-up (gate A) 3 fins rvt, t_rst = 30.7 ps (limit 30;
   24.3 ps before). Both 4 fins lvt: t_rst = 22.5 ps.
2. Then net_en3lo_p100_ps read 96.5 ps with a negative DN width: when FDN fell, DN stayed on
   until the next REF edge (about 1.5 ns of extra sink), and the cycle after it slipped.

**Cause.** (1) QB's rise at reset is the second step of the reset loop; two devices in series pull
up more slowly than one. (2) While F was high the reset precharged A again, so at F's fall nothing
pulled QB up: the keeper held the forced "pulse on" state until the next reset.

**Fix.** The force stays at the outputs, as in the first PFD: an OAI21 per output pair,
g = not((Q or F) and E), so releasing F ends the forced pulse at once and the core never sees it
(72 devices instead of 68).
