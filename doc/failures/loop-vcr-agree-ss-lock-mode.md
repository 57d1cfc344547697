# agree: on the ring of 3678423 the ss run stops in its lock-mode comparison (no agreement figure)

What failed: bench agree at ss (`signoff sim signoff/alpcap.toml agree --corner ss`, commit b1e0735,
2026-12-21, schematic; the ring of 3678423 and its filter, Rz 1.47 kohm, Cz 38.8 pF, Cp 1.01 pF). The
acquisition-mode comparison, the row's figure, ran: 2 zeta wn 55.65 /us in the deck against 60.72 in
pllsim, gain error 9.11 % (limit 20). The lock-mode comparison that follows (printed, not judged:
signoff/pending agree-lock-mode) stopped the bench: "the deck's response does not decay (-103.4 ps
to -93.9 ps)" over its 8 compared edges, so the bench exited 1 and the row agreement had no figure at
ss. At tt the same ring's run passed (8.94 %), with a lock-mode gain error of 68.7 % (deck 5.82 /us
against pllsim's 9.82); on the candidate ring of 73deeb6 the lock-mode errors were 6.2 % at tt and
50.6 % at ss, where that bench passed (7.07 %).

Cause (open): the whole deck's lock-mode response to the step is slower than pllsim's on this ring
(by 40 % at tt), and at ss it does not fall within the 8 edges the lock-mode fit takes; not found in
the time of this run whether the deck's drifting lock-mode start (pending agree-lock-mode) or a
difference of the ring in lock mode (its VC load is 11 fF; the settle deck reads 100 fF at the top
of VC) is the cause.

Fix (open): the lock-mode comparison's failure should not void the acquisition figure it follows
(benches/model/measure.py's agree functions), and the lock-mode gap itself needs its cause found.
