# Kit BUFx buffers give ngspice no operating point

What failed: the loop deck, with the logic's outputs through the kit's BUFx2_ASAP7_75t_R, stopped
before its first time point: "Transient op failed, timestep too small ... trouble with node
xb1.n_m0_g". A deck with two BUFx2 cells alone, driven from a source, fails the same way (tt), and so
do BUFx3_ASAP7_75t_R, BUFx4_ASAP7_75t_R and BUFx2_ASAP7_75t_L; gmin and source stepping both fail.
With `uic` the same cell switches (10 ps delay), so the netlist is connected; only its DC solution
fails in ngspice with the kit's BSIM-CMG cards.

Cause: not found. The kit's INVx1_ASAP7_75t_R and HB1xp67_ASAP7_75t_R solve at once in the same
deck; HB1xp67 is written like BUFx2 (first stage with its drain on the rail), so that is not it.

Fix: the logic's outputs go through HB1xp67_ASAP7_75t_R, the kit's small buffer, which solves
(output 0.1 uV for a 0 V input at tt). The loads it drives are a few gate fins each.
