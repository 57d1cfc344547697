# Bench agree: the whole deck was still slewing from its start when the step came

What failed: `signoff sim signoff/alpcap.toml agree --corner tt` (commit 829a997, 2026-12-20;
the deck at the loop deck's new settings, trap, reltol 2e-3, 5 ps, and REF's first edge at 4.3 ns
as lock_tt since main's 92b0c8a): step_error_pct = 345.8 (row agreement, max 20); the deck's
130 ns took 896 s (6.9 s a simulated ns), the whole bench 1400 s wall.

Cause: not the model. From power-up the divider rises at about 0, 1.0, 2.2 and 4.6 ns before it
runs regularly; with REF's first edge at 4.3 ns the detector's DN stayed on for nearly 3 ns, and
with ACQ on (about 60 uA into VC and pump 2 into VZ) VC fell from 0.354 V to 0.20 V and VZ by 40 mV
(0.347 to 0.314 V). The loop pulled the phase in within 16 ns (-1850 ps at edge 3, -85 ps at edge 7)
but then overshot to +720 ps while Cz recharged, and was still slewing (600 ps falling 40 ps a
cycle) at the step at 52 ns. The deck's "response" (its phase error less its value before the
step) was that slew, against a model response of about 100 ps.

Fix (benches/model/measure.py, agree_start): a short pre-run of the same deck (14 ns, the loop held
with FUP = FDN = 1 throughout, so pump 1's and pump 2's legs run against each other) gives the
divider's edges once it runs regularly; the whole deck then puts REF's edges on them and holds the
loop until 0.3 ns after the first REF edge past 10 ns, when both of the detector's inputs have
fired and reset it. The step moves to edge 14 (about 55 ns), pllsim starts from edge 7.

Then: the held start's run (`signoff sim ... agree --corner tt`, commit 27c5542, 2026-12-20)
stopped the whole deck at 96.5 ns, "Timestep too small ... cause unrecorded" (5 ps, reltol 2e-3);
the pre-run put REF from 4.323 ns and held the loop to 12.623 ns (the divider's edges at 8.337 and
12.338 ns: with the hold, REF from 4.3 ns already met them within 23 ps). The unheld run of 829a997
had run its 130 ns. Fix: such a stop is repeated once with a 3 % shorter largest step, as the
settle bench does (doc/failures/settle-dosc-rounding-stop.md on main).

At ss (`signoff sim ... agree --corner ss`, commit 27c5542, 2026-12-20; 1303 s wall, whole deck
794 s for 130 ns): the held start worked (phase error -0.4 ps at the release), but the deck then
moved to about -150 ps and back: the searched lock's VC (pllsim: 0.3278 V) is about 17 mV above
where the whole deck runs at 4.0 GHz (0.310 V), 2 % of frequency through KVCO 4.7 GHz/V, so the
deck's loop slews VC and Cz after the release and is still drifting (+5 ps a cycle) at the step.
step_error_pct = 108.4 (max 20). Still open: the model's oscillator table against the whole deck
(the osc deck's loads and its 5 ps, reltol 2e-3 settings at ss; compare doc/failures/
model-agree-baseline.md's 0.5 % at tt), and a definition of the deck's response that does not
take its own drift for the step's (for instance a second, unstepped deck from the same start:
twice the cost).

Then at tt with the repeat (commit 69e24bb, 2026-12-20): the 5 ps deck stopped again ("cause
unrecorded"; the repeat's log replaced the first's, and the unrepeated run of 27c5542 had stopped
at 96.49 ns), and the 4.85 ps repeat was still running when the pass ended at 23:35 UTC
(stopped by its id, no figure). agree at tt has no figure on the held start yet; still open.

Then (2026-12-21, the work merged at bf8a9c7): the 17 mV was the model bench's oscillator table, not the deck; the
bench now starts each loop at its own lock (doc/failures/model-agree-lock-vc.md).
