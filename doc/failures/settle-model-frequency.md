# settle: the phase model's frequency read from its table disagreed with its own edges

What failed: bench settle first read the frequency error from the phase model's table, f(VC) of the
chosen band interpolated as the d_osc's cntl_array/freq_array and averaged over the judged window's
time points (trapezoids). In a 60 ns run at tt (first-cut blocks, 2026-12-20) it agreed with the
d_osc's own rising edges while VC stood still (0 ppm, 1..20 ns) but gave 68 to 69 ppm more than the
edges over the active stretches (25..60 ns, 40..60 ns), where the pumps kick VC each cycle. In the first
whole int run at tt the table figure was 156 ppm against 59 ppm from DIV's periods.

Cause: the d_osc does not integrate VC's picosecond pulses the way a trapezoid over the written time
points does (it takes VC at its own evaluation points), so the table's average is not the model's
frequency during the pumps' pulses.

Fix: the bench reads the model's frequency from the d_osc's rising edges themselves (`eprvcd osc`,
event times in fs): (edges - 1) / span over the judged window, exact for the model and free of the
MASH's excursion, which moves DIV's edges but not the oscillator's.
