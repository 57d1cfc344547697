# pfd: the operating point at rest is a half state

**What failed.** A plain `.op` of the PFD alone with REF = DIV = 0, FUP = FDN = 0, EN3 = 1
converges (dynamic gmin stepping) but lands with both QB nodes at 0.30 V, RST at 0.35 V and all
of UP, DN, UP3, DN3 high. The 104-device PFD gives the same point (0.298 V, 0.349 V); so does the
72-device one (same flip-flops). `.nodeset v(xpfd.qbu)=0.7 v(xpfd.qbd)=0.7` did not move it.

**Cause.** At DC with both clocks low, QB, RST and A form a loop of three inversions (negative
feedback) that has a balanced point where QB's reset pull-up, half on, meets the weak keeper's
pull-down; the clean rest state (QB high, A precharged) is a second solution that gmin stepping
from zero does not reach.

**Status.** Not fixed: the transient leaves the half state within the first reset (one pulse at
start-up), and benches find pulses by time (td). Untried: a loop deck that needs the clean state
might start from `.ic` on the QB nodes with `uic`.
