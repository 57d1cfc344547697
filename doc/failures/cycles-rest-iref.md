# cycles: the rest deck stopped at IREF

What failed: bench cycles' rest deck (benches/cycles/cycles.py: the top without vco, buf and div, from
power-up with REF and DIV low, run to give the whole deck's .ic) stopped at tt on 2026-12-20 with
"Timestep too small; time = 1.53e-11 ... trouble with node iref", with a 100 ps largest step; the same
with the IREF pin's 50 fF added (1.86e-11 s) and with method=gear.

Cause: as in the model bench's pump deck (model-pumps-deck-op.md): at power-up the bias's input
mirror has nowhere to put IREF's current for the first picoseconds, and the default abstol and
chgtol make the solver chase that node's picoamperes.

Fix: `.options abstol=1e-10 chgtol=1e-16` (the loop decks' settings) with the pin's 50 fF: the 30 ns
rest deck runs in 343 points (about 2 s). A 5 ps largest step with abstol alone also ran (6016 points).

Later (merged blocks, commit 30e44ff, ff): the rest deck stopped again at 1.48 ns, "trouble with node
iref", with trap. In a copy of the run folder it ran with method=gear (369 points) and with trap and a
20 ps largest step (1536 points); the bench now uses gear for this DC settling run, as the model
bench's pump deck does.
