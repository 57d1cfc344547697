# osc: the divider's delay read from the last OUTN rise moves with the dwell frequencies

What was found (bench osc at ff, the blocks of main ad78778, 2026-12-21, schematic; the run's own
commit is not recorded): the oscillator deck reads the divider's delay as DIV's rise less the last
OUTN rise before it, so the figure moves with the dwell frequencies of the deck (151 to 140 ps at ff
with shorter dwells) instead of standing for the divider alone.

Cause, as far as found: which OUTN rise is the last before a DIV rise depends on where the input's
edges fall, and the dwell frequencies move them; not traced further.

Fix: none yet (no row uses the figure; the loop model takes the divider's delay from the model
bench). Open: read the delay from the input edge that clocks the divider's output stage.
