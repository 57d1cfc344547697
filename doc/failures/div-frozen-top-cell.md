# div: a top cell frozen since power-up re-enters wrongly once

What failed: benches/div_tt.sp, tt, 4 GHz, started at N = 7 from the .op state: three periods of 7,
then the change to 24 gave one period of 16 before 24 (the following moduli were right).

Cause: at N = 7 (M = 00111) cell 2 is unused with p2 = 1, so A2 stays low and cell 3, clocked by A2,
stops. Its state is whatever it held when A2 stopped; after power-up that is the .op's arbitrary
state. The cycle model, started from each of the 256 initial states, gives 8, 16 or 24 for that first
period; from any state reached by dividing (random sequences of 7..24) the change is always right.
So it is a power-up effect of a divider without a reset, not an operating one.

Fix: the bench starts both dividers at 24 (all cells active) before stepping to 7. In the loop the
divider runs at NINT (10..20) for many cycles before the MASH moves it, so the first 7 follows a
state reached by dividing. A reset was not added (devices); add one if the logic ever needs the
divider's first periods after power-up.
