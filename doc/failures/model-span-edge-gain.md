# The locked bandwidth fell with N within a band (review G8)

What failed: the model bench read the loop only at the calibration's N and VC, and the trimmed Ip
code was kept for every change within the band. The review found a crossover of 1.59 MHz (tt) and
1.68 MHz (ff) after the bench's own +10 % steps, and 1.42 MHz at tt (band 22, N 19.06) and 1.435 MHz
at ff at the programmed span's edge, below the row's 1.5 MHz.

Cause: the gain trim sets Ip so that Ip Rz KVCO / N meets its target at the N it was made at. Within
one band the oscillator's gain moves little with its frequency (bench model at tt: band 16 of coarse
code 1 runs 2.41 to 4.44 GHz over VC 0.15 .. 0.55 V at 5.3 to 4.9 GHz/V), so after a change of N the
loop gain goes as 1 / N: 16.4 % up at the span's edge is 0.86 of the crossover, and the curvature at
the top of VC takes a little more.

Choice: three fixes were open (a narrower span, a new gain measurement, or the Ip code stepped with
N / KVCO). A narrower span sends 10 % steps from a start half a band off f(VMID) to a new search
(about 0.5 ms: doc/failures/model-same-band-span.md), and a new gain measurement opens the loop for
counts of 2048 cycles; both break the lock-time row. With KVCO nearly flat over a band, holding
Ip KVCO / N is holding Ip / N, which the logic can do from N alone: rtl/trim.sv, gainhold, steps the
code by round(G(N) - G(N_cal)), G = ln N / ln 1.041 (the Ip DAC's mean ratio a code at tt), on a change
of N in TRACK, LOCKED or CHANGE only; the calibration's codes and pins are those of the trim alone (the
codes of lock_tt's N = 16 run are unchanged).

Result (bench model, the linear loop at the end of each of 32 steps and at each chain's calibration,
both sides; `signoff sim signoff/alpcap.toml model`, tt at 8576904, ss and ff at 8173f77, 2026-12-21):

| corner | locked crossover .. -3 dB | phase margin, lock | acquisition crossover .. -3 dB | phase margin, acquisition |
|---|---|---|---|---|
| tt | 1.670 .. 2.297 MHz | 78.4 deg at least | 7.93 .. 14.24 MHz | 58.5 deg at least |
| ss | 1.735 .. 2.547 MHz | 80.8 deg | 7.97 .. 16.14 MHz | 62.8 deg |
| ff | 1.716 .. 2.704 MHz | 73.6 deg | 8.56 .. 17.25 MHz | 51.0 deg |

At tt the crossover at the span's upper edge from N = 16 (N 18.82) is 1.727 MHz, against 1.42 MHz
before; the Ip code goes 12 at N = 16, 14 at 17.6, 9 at 14.4, 16 at the upper edge.

Without the stepping (the same bench on the same parameters at tt, pllsim built on a scratch copy of
the logic whose gainhold passes the trim's code through, not kept): crossover 1.446 MHz at the span's
upper edge from N = 16 and 1.475 MHz from N = 10, below the row's 1.5. The stepping has a price there:
the step 10 -> 11.705 (the span's upper edge, VC 0.445 V) takes 0.988 us with Ip code 14 against
0.544 us with code 10, since the larger pump currents at the top of VC hold a larger mean phase error
in acquisition under the MASH's pulses, which the switch to lock mode leaves to the integral path
(residue +62.6 against +6.3 ppm; doc/failures/model-frac-lock-window.md).

Open: the rule takes KVCO as flat over a band and the DAC's ratio from tt; a band whose KVCO follows
its frequency (the resistor-tuned oscillator of review G1), or a DAC whose steps differ at a corner,
leaves a few per cent; the figures above are the check.
