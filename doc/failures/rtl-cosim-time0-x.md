# rtl: the d_cosim wrapper showed an X on M4B at time 0

**What failed.** tests/rtl/tb_alpcap_cosim.sv, first run of the wrapper around alpcap_logic:
"X on dout = ...x0000 at 0" (bit 4, M4B) and "no X on the outputs at any time" failed.

**Cause.** The N on the pins (`nint_sel`) was a `logic` vector driven by a continuous assignment
from the run arguments. Such a variable is X at time 0 until the assignment is first evaluated,
and the output process read it in that delta (the same trap as doc/failures/rtl-cosim-initial-zero.md,
met again in new code).

**Fix.** The N is computed as 2-state ints inside a process, and the output process reads only
2-state values in its masked branch. The bench now passes (no X event from time 0).
