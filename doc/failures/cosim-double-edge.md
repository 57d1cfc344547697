# The logic counted two REF edges where there was one

What failed: the whole-loop run through signoff (benches/lock_tt.sp, tt, the blocks of that day) never
raised LOCK although ACQ went off at 253 ns; the logic's progress lines showed its REF count running
ahead of time (25 cycles at 77 ns, 175 at 465 ns, where 4 ns a cycle gives 19 and 116). The same deck
run outside the bench had locked, by luck of where the time points fell.

Cause: the adc_bridge that feeds the logic had two thresholds (0.45 and 0.55 VDD). A time point that
falls between them gives the digital input X, and to Verilog both 0 -> X and X -> 1 are rising edges,
so a REF edge with a time point on its slope clocked the lock detector twice, with WIN_N read twice.

Fix: one threshold at VDD/2 (in_low = in_high), so a crossing gives one clean 0 -> 1. The d_cosim
reset test (tests/cases/cosim_reset.sp) still puts ACQ off on the 48th REF edge and LOCK on the 64th.
