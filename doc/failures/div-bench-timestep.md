# div bench: "timestep too small" at a clock edge with a large maximum step

What failed: benches/div.sp at 2 GHz (maximum step period/40 = 12.5 ps) stopped at the first CKP
edge, 8.75 ps into it, with "Timestep too small ... trouble with node ref" (tt); the same with the
PFD removed ("node ckp"), with the first-cut divider, with gear, reltol 2e-3, trtol 1, xmu 0.3, a
1 fF load on CKP and REF, a later first edge, a slower supply ramp, and with the clock made by a sine
source and two inverters (then at the first inverter's edge). With a 5 ps or 4 ps maximum step the
same pass ran to its end. Earlier, with the PFD's REF held low and a 6.25 ps step (4 GHz), the run
stopped at 8.4 ns ("node ckp").

Cause: not found beyond this: the steps grow 1.25, 2.5, 5 ps along an edge and the next one, about
10 ps, fails at every smaller step too, as if a device's charge jumped (kit-and-tools: ASAP7 may
need a step of 1 ps or less). It is not the divider's design (the first cut does the same).

Fix (workaround): every run of the bench has a maximum step of period/40, at most 4 ps, and a run
that ends before its stop time counts as 1000 errors. REF is a 250 MHz clock, as in the loop. The
2 GHz run therefore costs about as much per nanosecond as the top-frequency run.
