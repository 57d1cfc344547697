# vco: the whole tuning sweep stopped at ff at node vc

What failed: `signoff sim signoff/alpcap.toml osc_tuning --corner tt,ss,ff -j 1 --out
build/signoff/tuning` (the sweep of `make tuning`, commit 4bb635f, main's oscillator, divider and
buffer, 2026-12-21; schematic; 3260 s of wall for the three corners beside other designs' runs): tt
and ss ran every band of every coarse code at five VC points; ff stopped at 376.7 ns, "Timestep too
small ... trouble with node vc, tran simulation(s) aborted", after coarse 0 and part of coarse 1.
plots/tuning_ff.png shows what was measured and says in its caption that 415 points were not.

Cause: not traced. The deck is benches/osc.inc with full = 1 at its 4 ps largest step (the step that
let the nine osc runs pass with the 160-device divider: osc-step-lean-divider.md); the full sweep
steps VC from point to point ("snaking in VC") through many more switchings than bench osc, and the
stop names the VC node itself. Bench osc at ff (-40, 25, 125 C) ran through on the same commit's
design (doc/vco-datasheet.md).

Fix: open, for the oscillator's bench (benches/osc.inc, osc_tuning.sp): a VC step with a finite edge or
a smaller largest step for the full sweep, then `make tuning` again; the tt and ss plots stand.
