# wdet: narrow tap shorted to the DN input

**What failed.** First run of benches/wdet_tt.sp: WIN_N read 1 and WIN_W read 0 in every cycle,
whatever the offset, and the PFD's DN output never reached full height (0.07 V).

**Cause.** The delay line's narrow tap was named `dn` inside `.subckt wdet`, whose port is `DN`.
ngspice folds case, so the line's second inverter drove the PFD's DN output, and the line itself
stopped at that node (the wide tap never rose).

**Fix.** Taps renamed `tn` (narrow) and `tw` (wide). Inside a block, no local net may equal a port
name in another case.
