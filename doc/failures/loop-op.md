# The whole loop's operating point does not solve

What failed: the loop deck with the transistor blocks stopped before its first time point: "Transient
op failed, timestep too small ... The operating point could not be simulated successfully" (tt),
also with nodesets for the bias mirrors and pump 3's replica loops (the values benches/pump_tt.sp
solves to). Operating-point runs of the loop deck with some blocks behavioural (tools/loopdeck.sh)
showed two sources: the filter's preset switches (two off devices in series with a floating middle
node; a 100 Mohm tie of the middle node to VMID and a nodeset there did not help) and the PFD with
the window detector (their flip-flops' state nodes).

Cause: not pinned down further; each block's own bench solves its operating point with its inputs at
rest and its outputs loaded, so the failure comes from the blocks together.

Fix for the loop runs: the transient starts from power-up with `uic`: every node at 0 V but VC and
VZ, which start at their presets (.ic). Supplies and bias settle in the first nanoseconds, the
oscillator starts by itself, and the logic's reset is released at 2 ns. Open: a loop operating point
(needed for .noise at the cycle's bias points in stage 2).
