# wdet: EARLY read DN-first errors of 1 to 2 ps as UP first

**What failed.** Debug deck of the new detector alone (UP and DN from equal sources), tt: EARLY
read high ("UP first") with DN leading by 1 and 2 ps, low from 3 ps: an offset of about -2.5 ps
(EARLY's own offset may be at most 5 ps at every corner, R4).

**Cause.** u and d were not loaded alike: in the NOR and NAND that make X, u sat at one end of each
series stack and d at the other; and the mutex's set-reset latch had one output on an output
latch's pass gate and the other on nothing, so a capture near zero error was resolved by the latch's
unequal loads rather than by which edge came first.

**Fix.** Each stacked gate of the X logic is two half stacks with u and d in swapped places, the
mutex is 2 fins (it resolves within the later pulse), and the latch's free output carries a copy
of the pass gate. The same deck then read the flip between -2 and -1 ps with offset 0 reading low
(about -1 ps); figures from benches/wdet.sp at each corner in the report.
