# The logic's power-on reset was masked when RST_N was already low at time 0

What failed: in the whole-loop run with REF's first edge placed after RST_N's release (3.4 ns), the
lock detector's state stayed X: the progress lines of rtl/alpcap_cosim.sv read "acq=x lock=x" at the
25th reference cycle, and the outputs, masked to their safe values, held ACQ on and LOCK off for the
whole run. The runs before had REF edges during reset, which hid it (the flip-flops reset on a clock
edge while the reset was low).

Cause: rst_n = por_n & (RST_N pin). With the pin low from time 0, rst_n started low, so the 1 ps
power-on pulse on por_n gave no falling edge and no asynchronous reset fired; at 2 ns rst_n rose over
registers that had never been reset.

Fix: the pin is not looked at until the power-on pulse is over, so rst_n starts high and always falls
at 1 ps. Checked in a small deck (REF from 3.4 ns, RST_N low to 2 ns): "acq=1 lock=0" at the first
reference edge, ACQ off at 191.5 ns (the 48th cycle in the window) and LOCK at 255.5 ns (the 64th).
Test kept: tests/cases/cosim_reset.sp, run by tests/cosim/run.sh (in `make test`), is that small deck;
on the top before the fix it gave no ACQ or LOCK edge at all (3 failed), on the fixed top both edges
land on the 48th and 64th REF edges. The same start in Icarus alone (a bench written for it) passed on
both versions, so the Icarus benches can't stand in for it: the fault lives in how d_cosim starts.
