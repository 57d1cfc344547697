# pfd: t_rst past 30 ps at ss on the real loads (first cut)

**What failed.** benches/pfd.sp at ss on the first-cut PFD: UP 30.2 ps and DN 42.0 ps wide at zero
offset (limit 30 ps at every corner); tt 20.2 and 31.4 ps. The first cut's bench (0.3 fF loads)
read 24.7 ps at tt.

**Cause.** DN's output inverter (2 fins) drove 12 n fins of pump switch and the window detector,
so DN's edges were slow and its width grew; the flip-flop's reset loop (rvt, 2 fins, keeper
fighting the reset) was slow at ss.

**Fix.** Loop devices lvt, the QB keeper's pull-down released by A (the reset no longer fights
it), 5-fin final inverters on equal loads (doc/failures/pfd-pair-skew-real-loads.md). t_rst now
20 ps at ss, with every output at the rail (figures in the report).
