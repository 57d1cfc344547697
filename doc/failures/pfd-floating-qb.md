# pfd: no operating point (floating QB in the dynamic flip-flops)

**What failed.** Every deck with the PFD (benches/pfd_tt.sp, benches/wdet_tt.sp) failed gmin and
source stepping and only started through ngspice's transient operating point; after one more
change in the window detector even that failed ("Transient op failed, timestep too small").

**Cause.** In the dynamic reset flip-flop, QB is driven only at the clock edge and during reset;
with REF, DIV and RST low it is held by charge alone, so at DC it has no path to either rail.
The same node would drift by leakage at 125 C while a pulse waits for the other input.

**Fix.** A weak keeper inverter Q -> QB on each flip-flop (1 fin, 2L, rvt; the 2-fin stacks
override it). The operating point now converges in dynamic gmin stepping. Price: t_rst rose from
19.2 to 24.3 ps at tt. The operating point can still land in a half state that fires one pulse at
start-up, so the bench finds each cycle's pulse by time (td), not by counting edges from t = 0.
