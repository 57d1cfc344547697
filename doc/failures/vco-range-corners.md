# vco: the first-cut ring could not cover 2.5..5.0 GHz at ss and ff (review F1)

What failed: the first cut (three-stage pseudo-differential ring, VCR footer and latch header from VC,
5-bit switched loads) gave 2.07..5.73 GHz at tt but only up to 3.45 GHz at ss (band 31, VC = 0.515 V)
and started at 3.67 GHz at ff (band 0, VC = 0.2 V).
Cause: one design had to span about 5.4:1 (ss 125 C runs the same code at about 0.45 of ff -40 C, and
the ideal capacitors move +-20 % the other way), while its loads gave 2.77:1. Its speed followed the
devices' drive fully, so the corner spread was not absorbed anywhere.
Fix (second cut, spice/vco.sp): the ring is fed with a current (a PMOS header mirrored from a
VC-to-current linearizer), and a 2-bit coarse code adds header segments (currents 1, 1.75, 3, 3.75), so
the band search can pick a stronger code at ss and a weaker one at ff. Bands span about 2.6:1 inside a
code; adjacent codes overlap by more than 100 %. Result (bench osc, commit f03d533, every corner at
-40/25/125 C, doc/vco-datasheet.md): band 0 of code 0 at VC = 0.2 V gives 0.82..1.98 GHz (worst ff
125 C, plan <= 2.27), band 31 of code 3 at vdd - 0.2 V gives 6.92..15.2 GHz (worst ss 125 C, plan
>= 5.5), adjacent bands overlap by 23 % or more. Closed.
