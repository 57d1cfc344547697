# Model bench: the 10 % step left its band for a new search

What failed: the bench model at tt (pllsim replayed on the decks of `signoff sim ... model --corner
tt`, main at 5f1cb70 with the detector deck's fix, 2026-12-20): the searched locks held at all
four starts, but the steps 16 -> 17.6 and 20 -> 18 gave no lock time: after CHG the logic went to
PRE and a new band search (about 0.5 ms), so LOCK was low at the run's end (6 us after the step).

Cause: the logic's same-band test (rtl/seq.sv) keeps the band while |target - f(VMID)| <=
SPAN/256 f(VMID); the bench left SPAN at 0, the logic's default of 26 (10.2 %). The start
frequency lies up to half a band from the chosen band's f(VMID) (band 21 at tt: 3.94 GHz at VMID
for a 4.00 GHz start), so a 10 % step from the start can lie 11.7 % from f(VMID), although the
band reaches it easily (at tt band 21 spans about +-16 % over VC 0.2 .. 0.5 V).

Fix (model/bench.cpp, measured_span): the bench programs SPAN as the register block would from the
oscillator measured at the corner: the least reach, over every band and coarse code, from f(VMID)
up to VC = VDD - 0.2 V and down to VC = 0.2 V (the plan's usable VC), 42/256 (16.4 %) at tt. The
logic bench keeps the default (its cases are written for it). With it every step stays in its
band at tt (lock times 0.42 to 0.53 us).
