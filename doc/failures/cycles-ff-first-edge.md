# cycles: the whole deck stopped at REF's first edge at ff

What failed: bench cycles at ff (commit a890571, 2026-12-20, first-cut blocks as on main at 665c7c1):
the whole transistor deck (lock_tt's settings: trap, 5 ps largest step, abstol 1e-10 from
benches/logic_cosim.inc) stopped at 3.804 ns, at REF's first edge (DIV's first rise at 3.836 ns), with
"Timestep too small; time = 3.80398e-09, timestep = 6.25e-24: cause unrecorded", after 29 s.

Cause: not pinned down. "cause unrecorded" means no node was named for the failed steps; the stop comes
where REF's edge reaches both the detector's transistors and the logic's adc_bridge (an event into
d_cosim), as the settle deck's stops and the lead's first loop decks' stops near the first edges did.

Fix: `.options chgtol=1e-16` (as the settle deck): the same deck then ran past the edge to 5 ns (a
5 ns trial in a copy of the run folder). Whether it holds at every corner is checked by the bench's own
runs, which fail on any stop.

Price: chgtol=1e-16 doubled the whole deck's time points at tt (22017 against 10527 for the same
44.5 ns; 475 s against 212 s). The bench therefore runs lock_tt's settings first and repeats the run
with chgtol=1e-16 only after a "cause unrecorded" stop (printed as cycles_retries).

Later: on the merged blocks the whole deck stopped at tt at 0.49 ns (5 ps, no chgtol), and the repeat
with chgtol=1e-16 took 792 s for 44.2 ns (17.9 s a ns). The lead found the stops at the TSPC divider's
first cell and a 4 ps largest step to pass them at 5.5 s a ns (loop-tspc-timestep.md); the bench now
runs 4 ps first and keeps chgtol=1e-16 as the repeat.
