# wdet: windows timed against UP or DN shut at ff (F5), and the first ramps' fixed delay

**What failed.** (1) Review F5, on the first cut: the window was a tap delay against UP or DN,
which lasts t_rst even at zero error; at ff WIN_N read outside at every offset (t_rst 17.5 ps
against a 23.7 ps tap), the wide window fell to 65 ps, and at ss the narrow one grew past 30 ps.
(2) The first ramps of the new detector (X = UP xor DN inverted by a 2-fin driver, a p device
charging a p-device capacitor through R, two inverters, a NAND3 set gate) read the integer
narrow window at 40 to 60 ps at tt with R = 10 kohm and still above 39 ps with R = 3 kohm and half
the capacitor (debug deck of the detector alone, UP and DN from sources).

**Cause.** (1) The quantity timed held t_rst, which moves with the corner more than the window.
(2) The fixed part, not R, set the window: X's inverter driving eight switch gates, one-fin
switches in series with R (about 10 kohm each), two inverters and a three-high stack.

**Fix.** (1) The detector times the net pulse X = (UP or DN) and not (UP and DN), which lasts
|error| whatever t_rst is. (2) The ramp now falls: X itself drives an n device (4 fins for the
integer narrow window) that pulls the node down through R off an n-device capacitor, one inverter
squares it, and a NAND2 sets the latch; W0 enables one class's ramps instead of a third set input.
Integer narrow then read 24 to 27 ps at tt (R = 8 kohm, 6 fins), 18 to 21 ps at ss and 21 to 24 ps
at ff on the debug deck; figures from benches/wdet.sp in the report.
