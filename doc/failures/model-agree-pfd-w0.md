# Bench agree's detector deck stopped at ss once W0 had its own source

What happened: in the clean-clone CI of 15d82af (2026-12-21) bench agree failed at ss before its
loop decks: its detector deck (benches/model/measure.py pfd_deck without the offset ladder) stopped
at 37 ns with "Timestep too small ... trouble with node vm3#branch" (pump 3's meter). agree at tt
ran (acquisition gain error 6.0 %), the model bench's own detector deck (with both ladders) ran at
tt, ss and ff in the same run, and the agree deck had run at every corner in the CI of a4792c7 and
at ss on its own (commit 60ba3f9, 2026-12-21).

Cause: the fractional ladder (review G7) gave the window detector's W0 pin its own source through
200 ohm, in every variant of the deck. In agree's variant W0 stays low throughout, so the only change
there was one more node and an RC on W0's kit-cell input; the deck already sat close to its step
limit at pump 3's meter (the same node stopped it at tt at a 4 ps largest step before abstol was
set, see the comment at PFD_TMAX), and this was enough to stop it at ss. Not a design fault: the
circuit is the same; the solver's path through the deck changed.

Fix: W0 goes through its source only where the fractional ladder drives it (bench model, make
lock-codes); bench agree's deck ties W0 low as before, its text as it was when it ran at every
corner. Run: `signoff sim signoff/alpcap.toml agree --corner ss` on the fix (figures in the closing
run of this change). Open: the deck's fragility at pump 3's meter itself (loop-benches-chgtol,
agree-cost).
