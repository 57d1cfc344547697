# pfd: reset pulse at the limit with a delayed reset

**What failed.** The first PFD put two inverters of delay after the reset NOR (the usual cure for a
dead zone): t_rst = 28.2 ps at tt (benches/pfd_tt.sp), against t_rst <= 30 ps with nothing left
for the slow corner.

**Cause.** The dynamic flip-flop's own reset loop (NOR, precharge node A, QB) is already about
19 ps, long enough for both latch-buffered pulses to reach full height; the extra delay only
widened the pulse.

**Fix.** The NOR drives RST directly (its series p devices 3 fins). t_rst = 19.2 ps at tt and
27.6 ps at ss; net pulse at +-5 ps offset is +6.3 / -6.5 ps: no dead zone.
(Later, the keepers of doc/failures/pfd-floating-qb.md raised t_rst to 24.3 ps at tt.)
