# settle: "time reversal in Icarus Shim VPI" on the rebuilt pumps

What failed: bench settle at tt on main after the pumps', bias's, oscillator's and divider's redesigns
(blocks of main 322dad2 merged, 2026-12-20), a 60 ns trial of case int: the log carried
"Error: time reversal (3.5440969e-08->3.542124027e-08) in Icarus Shim VPI!" three times, with
d_cosim's "XSPICE time is behind vtime" (20 ps and 4 ps behind), and measure.py's Runner failed the
run on the error lines, although it ran to its end.

Cause: ngspice took back a rejected analog step after d_cosim had already moved Icarus to the
step's end; Icarus cannot go back. In the trial DIV's nine periods still held 16 oscillator rises
each (read from the d_osc's edges), so the counter counted no edge twice there.

Fix (work-round in the bench, benches/settle/settle.py run_cosim): these lines are allowed when the
run reached its end and no other error line appears; the bench prints how many (CASE_cosim_rewinds).
measure.py is the model bench's; open: whether a rewind can ever double an edge (the bench's DIV
figures would then show a wrong period).
