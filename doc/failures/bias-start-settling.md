# bias and pumps: slow settling from power-up (open)

What failed: benches/bias_start.sp (bias with the pumps from uic, VDD applied at 0, tt, 2026-12-21,
schematic): the run completes, but the legs still move between 100 and 200 ns: Idn1 by 24 %, Idn3 by
12 %, Iup3 by 8 % (Iup1 1.4 %, pump 2 0.4 %), against their operating points in benches/pump.sp. The loop
decks start the same way (uic) and run 150 to 450 ns: they see pumps that are not yet at their currents.
With a 50 ps largest step the start stopped at 0.56 ns ("timestep too small", node iref); 10 ps runs.

Cause: not yet isolated. Suspects: the regulated masters' amplifiers in bias load at 0.25 uA (VBPC,
VBNC) and the servo's 50 fF gate capacitors charged from a start where every amplifier's inputs are at
0 V; the pump-3 sink leg's servo starts from the wrong side of its range.

Fix: open. To try: larger amplifier loads (1 uA) during the first tens of ns (EN-pulsed), or a start-up
pull on GU/GD/GN/GP; measure the settling time at every corner (the bench prints each leg's move).
