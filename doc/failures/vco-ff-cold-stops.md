# vco (tuned through a resistor): bench osc stops at ff -40 C at node vc (fixed: 3 ps largest step)

What failed: bench osc (`signoff sim signoff/alpcap.toml osc --corner ff --at temp=-40`, and the same
deck as bench osc_vcr on trial copies of the ring), schematic, 2026-12-21, on the cuts of the ring
tuned through a resistor that became spice/vco.sp: "Timestep too small ... trouble with node vc" (once
"k0"), the run void. Where it stopped moved from cut to cut and with the bench's dwell windows, in
steady dwells as often as after a step: 11.3 to 69.3 ns into run A, at 4.7 to 12.4 GHz, often in run
B too. Cuts tried at the 4 ps largest step, and what they gave:

| cut | runs at ff -40 C | result |
|---|---|---|
| VC devices 80 nm, 200 fins a unit; off segments' inner nodes held at VDD (the candidate's Ntp) | 3 | stopped (60.2, 18.8 ns; with gear 11.3 ns) |
| the same with the inner nodes held at VS, or left to the VC device | 2 | stopped (12.2, 64.9 ns) |
| the same, 100 fF on the inner nodes; or the top code lowered by 10 % | 2 | stopped (18.8, 32.0 ns) |
| VC devices 40 nm, 100 fins a unit, VS 0.8 pF | 1 | ran through |
| that with a PMOS from VDD to VS gated by VC (16 or 32 fins; a KVCO trial) | 2 | stopped (19.1, 32.9 ns) |
| VC devices 40 nm, VS 2.4 pF (commit 135814d), dwell windows 1.5 times the second cut's | 2 | ran through |
| the same circuit with bench osc's windows of commit 135814d (its nine runs) | 1 | stopped at 69.3 ns: coarse 3, band 31, VC = vdd - 0.2 V, 12.4 GHz |

The same circuit at 3 ps and at 2 ps ran through, f_low 1.550 GHz at both, f_high 12.456 and 12.483
GHz, overlap 61.8 and 62.0 % (benches osc with the step cut, copies of the deck, 2026-12-21).

Cause: not traced. The stop always names a gate node fed through a resistor (VC through 80 ohm at
ff; K0 through 200 ohm), and it moves with the schedule's history, so it looks numerical (Newton or
the truncation control giving up near the ring's fastest edges, 80 ps periods at the 4 ps step) rather
than a state of the circuit; the mirror-fed ring's tuning sweep stopped the same way at ff
(vco-tuning-ff-stop.md).

Fix: bench osc's largest step is 3 ps in both of its transients (benches/osc.inc); the 40 nm VC devices
and 2.4 pF on VS are kept (each ran once where the 80 nm, 0.8 pF cuts stopped, but neither alone is
shown to be the fix). A run at 3 ps costs about 1.5 times one at 4 ps (ff -40 C: 140 s against 90 s at
ff 25 C). Open for the loop's decks: the whole transistor deck at ff runs this ring at 4 GHz with its
own step; a stop at vc there wants the same step near the oscillator.
