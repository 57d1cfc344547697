# osc: KVCO seemed to jump between adjacent VC steps at ss

What failed: the first whole tuning sweep at ss (bench osc_tuning) showed KVCO of one band jumping
between neighbouring VC segments, up to +-24 % (coarse 3, band 28: 4.81, 4.63, 7.54, 5.77 GHz/V),
where tt was smooth (every band within +-10 %).
Cause: a measurement fault. The frequency was read from OUTP, which drives the divider's first cell;
its input load changes with the divider's state, so OUTP's period alternates by about +-0.5 ps at ss
(benches/sizing/vco_period.sp: 183.5 / 182.5 ps), while the ring and OUTN (a fixed dummy load) hold
within 0.05 ps. Short dwells at ss measured one period, so each point carried up to 0.3 % of error,
which a 66 mV step turns into +-10 % or more of KVCO; 0.3 ns of settling after a VC step added more.
Fix: the bench reads OUTN between same-direction crossings and settles 0.4 ns (benches/osc.inc).
The OUTP alternation itself is real: deterministic jitter that the divider puts on its own clock.
