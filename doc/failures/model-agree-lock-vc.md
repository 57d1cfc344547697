# Bench agree: the model's lock VC came from a coarse oscillator table, and the deck left its start

What failed: bench agree (then agree_loop) gave step_error_pct = 108.4 at ss and no figure at tt
(doc/failures/model-agree-start.md): the whole transistor deck drifted after its release, about
17 mV below the VC of pllsim's searched lock, and its "response" to the step was mostly that drift.

Causes found (runs of `signoff sim signoff/alpcap.toml agree`, 2026-12-21, the work merged at bf8a9c7, blocks
of main ad78778; the first two with uncommitted changes of this branch):

1. The model's lock VC was off, not the model's oscillator. pllsim's searched lock runs on the bench
   model's oscillator table: four VC levels over 0.15 .. VDD - 0.15 V at bands 0, 16 and 31 of each
   coarse code, a monotone cubic in VC and the period linear in the band between them. The chosen
   band's own curve on a 15 mV grid (deck osc_agree, the osc deck's loads and settings, dwells of
   about 13 periods) gives at the searched lock's VC:

   | corner | band, coarse | searched lock VC | f there, own curve | VC at 4 GHz, own curve |
   |---|---|---|---|---|
   | tt | 22, 1 | 0.3336 V | 4.0472 GHz (+1.2 %) | 0.32568 V (-7.95 mV) |
   | ss | 19, 3 | 0.3278 V | 4.0625 GHz (+1.6 %) | 0.31432 V (-13.49 mV) |
   | ff | 21, 0 | 0.3632 V | 4.0050 GHz (+0.1 %) | 0.36253 V (-0.63 mV) |

   The whole deck agrees with the own curve: in its held pre-run it ran at 3.98483 GHz at ss with VC
   0.31105 V over that divider period, where the own curve gives that frequency at 0.31102 V
   (-0.03 mV); at tt 3.98053 GHz at 0.32214 V against 0.32242 V (+0.28 mV).
2. The start moved VC before the release: from power-up (the supply ramps in 50 ps) VC dips from its
   .ic (at ss 0.314 to 0.253 V by 1 ns) and comes back through Rz while VZ loses 2 to 3 mV; by the
   hold's end VC lay 3.7 mV (tt) below its start, 0.5 % of frequency.
3. The comparison took the deck's own settling as its response, and compared the model's run with
   and without the step against the deck's run with it.

Fix (benches/model/measure.py, agree_main; pllsim osc-vc): the model's lock is where the chosen
band's own curve gives 4 GHz; the pre-run from there gives the divider's edges, the deck's frequency
against the curve (delta, the model's VC less the deck's at the same frequency) and VC's and VZ's
move by the hold's end, and the whole deck starts that much higher (REF's edges moved with the
divider's), so that it leaves the hold at its own lock with REF on DIV. pllsim starts from the
deck's state at the first REF edge after the release (VC and VZ plus delta, its phase error), with
the same codes, N = 16, acquisition mode and the same 100 ps step two edges later; each side's
response is its phase error less its own at the edge before the step, over 10 edges. The hold ends
after the first REF edge from 7.5 ns on (the divider runs every 16 periods from its fourth edge,
about 4.6 ns), so the whole deck runs about 67 ns and the pre-run 9.5 ns.

Results (schematic against model, `signoff sim signoff/alpcap.toml agree`, 2026-12-21): tt 11.77 %
(commit 400aa0d; 10 edges), ss 6.89 % (d7e0105), ff 4.46 % (e643daf); row agreement, at most 20. At
tt the deck's phase error recovers faster than the model's: the difference grows to 11.8 ps at the
tenth edge; a check run at tt (commit bc836ec with 16 edges compared, set in a copy for that
run) peaked at 12.02 ps on the eleventh edge and fell to 6.2 ps by the sixteenth, so 10 edges catch
the largest difference. Against the model's step response alone (its run with the step less its run
without) the difference is 18.5 % at tt (20.4 % over 16 edges) and 4.9 % at ss: that form keeps the
deck's own drift after the release and drops the model's, so the bench compares the two runs from the
same state instead. Dev runs before the final form (uncommitted): ss 7.21 % (a 94 ns deck, 14 ns
hold, 16 edges, no start correction), tt 10.85 % (12 edges, the default reltol). Open: the cause of
tt's faster recovery in the deck (about 10 % of the step).

Open (from the pending list, where it failed nothing): the model bench's oscillator table has four VC
points and interpolates bands 19, 21 and 22 from bands 0, 16 and 31; the chosen band runs 1.2 / 1.6 /
0.1 % fast at its searched VC at tt / ss / ff. agree measures the band's own curve; the model's rows
and benches/lock_codes.inc's VC still rest on the coarse table.
