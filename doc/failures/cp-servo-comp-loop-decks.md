# pumps: the servo compensation stops the model bench's detector deck (open; compensation not in the product)

What failed: bench lock_codes (`make lock-codes`: the model bench's measurement at tt, schematic,
2026-12-21) with the pumps' servo compensation of commit e24c337 (spice/cp1.sp and cp3.sp: 600 fF
and 10 kohm from each servo's gate across its replica, 200 fF at the gate; review G3) on the ring
tuned through a resistor:
1. The pfd_op deck (the bias and the pumps at rest; its operating point starts the detector deck)
   printed "Warning: singular matrix: check nodes xb.gtp and vdd#branch" in its first Newton solve
   before gmin stepping solved it; benches/model/measure.py fails a deck whose log holds a singular
   matrix, so the bench exited 1 (twice). The same deck with the uncompensated cp1 and cp3 gave no
   warning (the deck rerun in its folder with signoff's start-up file). `.options noopiter`
   (gmin stepping from the start) cleared it (`gmin=1e-11`, `itl1=300` did not).
2. With that option the detector deck (pfd) stopped at 50 ns: "Timestep too small ... trouble with
   node vm3#branch" (pump 3's meter), the node at which the agree bench's variant of the deck
   stopped before (doc/failures/model-agree-pfd-w0.md).

Cause: not found. The compensation changes no DC path; both stops are the solver's.

State: the compensation is taken out of spice/cp1.sp and cp3.sp again (the servos as before: they
oscillate at rest, pending pump-servo-oscillation), and the option with it, so that the loop benches
run as they did. Its design and runs stay (benches/sizing/cp_servo.sp; doc/failures/
cp3-servo-oscillation.md; doc/pumps-charge.md's figures are those of e24c337). Next: the detector
deck's step at pump 3's meter with the compensation (a breakpoint at the detector's edges, or the
meter's branch out of the deck), then every loop bench with it.
