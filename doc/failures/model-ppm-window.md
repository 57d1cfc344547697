# The lock timer read the MASH's modulation as frequency error

What failed: the first lock-time runs of pllsim (plan parameters, N 16 -> 17.6) never "settled": the
oscillator's frequency averaged over 16 reference cycles kept swinging +-100 ppm after LOCK, and the
lock timer reported the run as truncated.

Cause: in fractional mode the divider's period moves by -3..+4 oscillator cycles, and the
proportional path passes each phase step to the oscillator (about 0.2 % a cycle). A 16-cycle mean
leaves +-10 ps of phase over 64 ns, about 150 ppm.

Fix: the frequency error is the mean over 64 reference cycles (256 ns) centred on each cycle
(model/bench.cpp), which leaves a few ppm of the modulation; the limit stays 100 ppm. The lock timer
itself (model/locktimer.cpp) is unchanged.
