# The lock timer read the MASH's modulation as frequency error

What failed: the first lock-time runs of pllsim (plan parameters, N 16 -> 17.6) never "settled": the
oscillator's frequency averaged over 16 reference cycles kept swinging +-100 ppm after LOCK, and the
lock timer reported the run as truncated. Then (review G7) the 64-cycle centred mean that replaced it
read the MASH's modulation as 25 to 50 ppm rms with peaks of 100 to 200 ppm on fractional steps near
N = 10; pllsim at tt, 11.4 -> 10.26 (bench model's parameters of main, 2026-12-21): 35 ppm rms and
115 ppm peaks over 64 cycles after lock, 9 ppm rms and 26 ppm peaks over 256.

Cause: in fractional mode the divider's period moves by -3..+4 oscillator cycles, and the
proportional path passes each cycle's pulse to the oscillator as a phase kick (about 0.05 of an
oscillator period for each period of the divider's offset in lock mode, four times that in
acquisition). A rectangular mean of L cycles is the phase change over its span divided by L: it
keeps the kicks at its two ends whole, about 2 kick / (L N).

Fix: the frequency error is a Hann-weighted mean over 129 reference cycles (516 ns) centred on each
cycle (model/locktimer.hpp, freq_error_ppm; model/bench.cpp). Weights that fall smoothly to zero at
both ends pass almost nothing of a modulation much faster than the window (its response falls as
1/f^3 above about 4 MHz, where the MASH's modulation of the oscillator lies): the same run reads
1.9 ppm rms and 5 ppm at most, and a settling frequency is still read within about a quarter of the
window. Its tests (tests/model/test_locktimer.cpp, FreqError) use an oscillator whose phase carries
the kicks of a MASH 1-1-1 at N = 10.26 with a known offset: the Hann mean reads it within 5 ppm where
a 64-cycle rectangle is off by more than 20; a factor of 2 and the sign are caught; a truncated or
garbled input fails. The limit stays 100 ppm.
