# loop: with the ring tuned through a resistor, the locked bandwidth falls below 1.5 MHz at the span's edges (bw_lock) (fixed)

What failed: bench model (`signoff sim signoff/alpcap.toml model --corner tt`, `ss`, `ff`,
schematic, 2026-12-21) with spice/vco.sp the ring tuned through a resistor (review G1) and the filter
rescaled to its gain at tt (spice/lf.sp): the row bw_lock (locked crossover and -3 dB bandwidth, at
least 1.5 MHz, at every step's end and at both same-band span edges, review G8), met on main (1.67 MHz
at tt in the clean-clone CI of 338c03d), is missed at every corner, on both cuts of the ring:

| ring, filter (commit) | tt | ss | ff |
|---|---|---|---|
| candidate of 73deeb6; Rz 1.39 kohm, Cz 40.9 pF, Cp 1.04 pF (fe29610; ss at Cp 1.00 pF) | 0.908 MHz, 40 of 155 values outside | 1.282 MHz, 11 of 147 | 1.161 MHz, 10 of 156 |
| ring of 3678423; Rz 1.47 kohm, Cz 38.8 pF, Cp 1.01 pF (c2c6434) | 0.774 MHz, 34 of 158 | 1.136 MHz | 0.891 MHz, 9 of 160 |

The lowest values are the lock-mode crossovers at the lower span edge and after 10 % steps down,
which end far from the calibration's VC; ring of 3678423:

| corner | step | end VC (V) | KVCO there (GHz/V) | at the calibration (N 16) | crossover (MHz) |
|---|---|---|---|---|---|
| tt | 16 -> lower edge (N 13.17) | 0.216 | 3.32 | 7.48 GHz/V, 1.679 MHz | 0.774 |
| tt | 20 -> lower edge (N 16.75) | 0.209 | 4.07 | | 0.810 |
| tt | 16.7 -> 15.03 | 0.279 | 5.40 | | 1.112 |
| ss | 16 -> lower edge (N 14.13) | 0.218 | 2.98 | 5.39 GHz/V, 2.099 MHz | 1.136 |
| ss | 20 -> lower edge (N 17.76) | 0.209 | 3.48 | | 1.223 |
| ff | 16 -> lower edge (N 12.75) | | 4.04 | | 0.891 |
| ff | 20 -> lower edge (N 15.77) | | 4.60 | | 0.895 |

At ff the same edges miss pm_acq too (ring of 3678423 with its filter): 40.4 deg (limit 45, 4 of 79
values outside; 51.0 on main), the acquisition crossover 5.0 MHz there coming down to the
acquisition zero ((1 + A - B) / (2 pi Rz Cz), about 5 MHz at ff's Rz Cz).
The lock time held in these runs (ring of 3678423 with its filter: 0.868 us at tt, 0.620 at ss,
1.304 at ff), but
on the same ring with the candidate's filter (Rz 1.39 kohm, commit 9e232be) it was 1.544 us at tt
(limit 1.5), its worst the step to the lower span edge, where the loop runs at under half its gain
and the residue at the ACQ switch is -168 ppm; pm_acq came to 45.1 deg at ff on the candidate (limit
45), 47.7 deg at tt on the ring of 3678423, where the acquisition crossover comes down to the
acquisition zero.

Cause: the ring's gain is curved along a band and falls steeply towards the bottom of VC (the VC
devices' onset at their threshold: KVCO 3.3 GHz/V at 0.216 V against 7.5 at 0.348 V at tt), while
the gain trim holds Ip Rz KVCO / N only at the calibration's VC and the logic then steps the Ip code
with N alone (G8). The filter can't take it up: the trim sets Ip Rz KVCO at its kick, so the locked
crossover at the calibration is the logic's target whatever Rz is (the rescale only moved the Ip code,
from 2 to 10 on the candidate at tt), and at another VC it scales with KVCO there. The ring before it
kept KVCO flatter along the band (crossovers 1.70 to 1.83 MHz at the same steps at tt,
doc/results.md).

Fix (open, outside the filter and the loop benches): a ring whose KVCO holds within +-15 % over the
usable VC of the band in use (doc/vco-vcr.md's quarters; doc/failures/vco-vcr-kvco-cold.md), or a
same-band span that stops where KVCO has fallen (a higher lower end of the usable VC), or the Ip code
stepped with N / KVCO on a change (G8's other fix: a new gain measurement after a change, or KVCO from
the band's table in the logic). Until one of them holds, the ring tuned through a resistor can't land
on main: bw_lock is met there today.

## Fix (2026-12-21): the model's VC levels, the gain hold's table of the ring's curve, the trim's target

Three changes, each run with bench model (`signoff sim signoff/alpcap.toml model --corner tt`, ss, ff,
schematic, 2026-12-21, the ring of 3678423 and the filter of 0a0dc9b unless said):
1. The model bench's osc deck read f at VC 0.15, 0.28, 0.42 and 0.55 V; pllsim's monotone cubic
   then took the gain inside the usable VC from secants that reach below 0.2 V, where the ring's VC
   devices turn off (band 16 at tt: 0.58 of VMID's gain at 0.25 V). The four levels are now over the
   usable VC, 0.2 .. VDD - 0.2 V (benches/model/measure.py, measure_osc). Alone: bw_lock 1.08 MHz at
   tt (the filter of 890b43f), the span edges still the worst.
2. The logic's gain hold steps the Ip code with the ring's gain along the band as well as with N
   (rtl/trim.sv, gainhold: H, a table of 13 points in the move's codes, from tools/kvco_shape.py on
   the tt run's params.txt, the mean of 12 bands; one table for every corner). With it and the
   plan's trim target (13.75 MHz) the calibration's crossover at tt is only 1.62 MHz, so:
3. The trim's target (model/bench.cpp, kGainHz) is set with the model between the rows' limits:
   18.7 MHz gave 2.17 to 3.11 MHz locked and up to 24.56 MHz acquisition (-3 dB, ss; limit 25), so
   15.7 MHz (x 0.84). The filter keeps the rule Rz KVCO ~ 11 kohm GHz/V (1.47 kohm), which with this
   target puts the Ip code at the DAC's centre at tt (code 16).

Result (bench model at tt, ss, ff on commit 3f4f87d's sources; the lock codes not yet regenerated, which only the tt comparison
reads):

| corner | bw_lock least (MHz) | locked -3 dB greatest | pm_lock least | pm_acq least | bw_acq greatest | lock_time | Ip codes at the steps' ends |
|---|---|---|---|---|---|---|---|
| tt | 1.811 | 2.508 | 77.8 | 59.3 | 15.37 | 0.532 us | 13 .. 23 |
| ss | 2.081 | 3.017 | 81.5 | 62.2 | 19.69 | 0.624 us | 21 .. 28 |
| ff | 1.952 | 3.027 | 73.3 | 52.8 | 18.89 | 0.928 us | 15 .. 24 |

Every row met at every step's end and both span edges. The table's single set misses the curve at
ss and ff by up to 5 codes (the runs' own shapes, tools/kvco_shape.py on each params.txt), which the
margins above take. The offset cases (a static 300 ps in fractional mode) now size their current
from the Ip code the gain hold puts on the pins (model/bench.cpp, offset_case): sized from the start's
code scaled by N alone they held 226 ps and ACQ fell.
