# The model's pump deck: operating points from scratch fail at some codes

What failed: benches/model/measure.py read each Ip and trim code with `op` after `alter`: at several
codes ngspice's gmin and source stepping failed ("The operating point could not be simulated
successfully") and the deck took 5 minutes. A transient stepping the codes then stopped with
"timestep too small" at a trim step (trouble at IREF).

Cause: the bias block's mirrors and pump 3's replica amplifiers form several feedback loops; an
operating point from nothing at a new code has no good start, while a continuation from the last one
does. The trap transient's trouble at the 1 Mohm IREF node on a fast code step was not pinned down.

Fix: one DC sweep of the output voltage at the nominal codes, then one transient in which the code
bits step every 60 ns with 10 ns edges (gear, 0.5 ns largest step), each code read at the end of its
step; the IREF pin carries 50 fF. The deck runs in about 21 s at tt.
