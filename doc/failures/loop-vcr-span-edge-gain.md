# loop: with the ring tuned through a resistor, the locked bandwidth falls below 1.5 MHz at the span's edges (bw_lock)

What failed: bench model (`signoff sim signoff/alpcap.toml model --corner tt`, `ss`, `ff`,
schematic, 2026-12-21) with spice/vco.sp the ring tuned through a resistor (review G1) and the filter
rescaled to its gain at tt (spice/lf.sp: Rz 1.39 kohm, Cz 40.9 pF, Cp 1.04 pF; commits 6e7acea and
fe29610, the same blocks): the row bw_lock (locked crossover and -3 dB bandwidth, at least 1.5 MHz, at
every step's end and at both span edges, review G8) is missed at tt, 0.908 MHz (40 of 155 values
outside), at ss, 1.282 MHz (11 of 147 outside; Cp 1.00 pF in that run, before its last 4 %), and at
ff, 1.161 MHz (10 of 156 outside). The lowest values are the lock-mode crossovers at the same band's
span edges and after 10 % steps, which end far from the calibration's VC:

| corner | step | end VC (V) | KVCO there (GHz/V) | KVCO at the calibration (GHz/V) | crossover (MHz) |
|---|---|---|---|---|---|
| tt | 16 -> lower edge (N 13.68) | 0.246 | 4.34 | 7.89 (VC 0.340) | 0.908 |
| tt | 20 -> lower edge (N 17.01) | 0.239 | 5.01 | | 0.919 |
| tt | 16 -> 14.4 | 0.283 | 5.73 | 7.89 | 1.162 |
| ss | 16 -> upper edge (N 18.03) | 0.430 | 3.93 | 6.36 (VC 0.334) | 1.282 |
| ss | 20 -> lower edge (N 17.45) | 0.233 | 5.11 | | 1.384 |
| ff | 16 -> lower edge (N 13.65) | 0.280 | 5.32 | 7.1..7.9 (VC 0.360) | 1.161 |
| ff | 20 -> lower edge (N 16.97) | 0.278 | 6.26 | | 1.187 |

The same runs' lock time is 1.428 us at tt (limit 1.5; 0.996 in the clean-clone CI of 338c03d), its
worst the step to the lower span edge at tt, where the loop runs at half its gain. pm_acq holds by
little at ff: 45.1 deg (limit 45) at the same lower edges, where the
acquisition crossover (6.2 MHz) comes down to the acquisition zero ((1 + A - B) / (2 pi Rz Cz), about
4.9 MHz at ff's Rz Cz).

Cause: the ring's gain is curved along a band (doc/vco-vcr.md: KVCO over the 4 GHz band's quarters
+-18 % at 25 C, +-25 to 29 % at -40 C; KVCO falls towards both ends of VC), while the gain trim holds
Ip Rz KVCO / N only at the calibration's VC and the logic then steps the Ip code with N alone (G8).
The filter can't take it up: the trim sets Ip Rz KVCO at its kick, so the locked crossover at the
calibration is the logic's target whatever Rz is (the rescale only moved the Ip code, from 2 to 10 at
tt), and at another VC it scales with KVCO there. The ring before it kept KVCO flatter along the band
(crossovers 1.70 to 1.83 MHz at the same steps at tt, doc/results.md).

Fix (open, not in this part's files): a ring whose KVCO holds within +-15 % over the usable VC of the
band (part vco2: doc/failures/vco-vcr-kvco-cold.md), or the Ip code stepped with N / KVCO on a change
(G8's other fix: a new gain measurement after a change, or KVCO from the band's table in the logic),
or a narrower same-band span. Until then this branch's ring can't land on main: bw_lock is met there
today (1.67 MHz at tt in the clean-clone CI of 338c03d).
