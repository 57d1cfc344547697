# rtl: the fine trim walked too slowly to converge in any run, and a fast one limit-cycles (design review G3)

What failed: the fine trim stepped once in 512 locked REF cycles (2 us a code), about 120 us to walk
the 58 codes the review found after a lock; every loop bench presets the code, and no run (model or
transistors) ever showed it converge from its mid code.

Cause: one rate for two jobs. The background walk must be slow: a fine step moves the static error
with the lock-mode tail tau = Rz 10 Cz (0.57 us, 143 REF cycles at tt; 0.82 us at ss), and a block
of EARLY shorter than tau reads the error of a code some tau / B steps back, so the walk overshoots
the null by about that many codes and hunts. The walk after calibration must be fast enough that one
transistor run shows it.

Fix (rtl/finetrim.sv): gears. After each LOAD of the fine code (calibration, or the manual codes) the
walk starts with 32-cycle blocks; a block that reverses the last step or holds doubles the block, up
to 512 cycles (3.6 tau at tt, 2.5 at ss), the background walk, which stays until the next LOAD. The
dead band stays 1/16 of the block either side. The fast gears run only in the integer window class
(over fewer than 512 cycles EARLY reads the MASH's phase pattern of +-2 oscillator periods rather
than a static error of some ps). The first step comes 34 REF cycles after LOCK rises (32 locked
cycles, plus the state's and the pins' registers): lock_tt and settle, which stop 12 to 33 cycles
after LOCK, see no fine step.

Runs (tools/fine_rates.sh, `make fine-rates`, commit b66cad8, 2026-12-21; model: pllsim with each
copy of the logic Verilated, the logic bench's case "fine trim"; typed: tests/cases/loop_typed.txt,
null 272.47; wide: the same with -20 nA into VZ and 40 / 200 ps integer windows, null 297.97, as far
from 256 as settle's charge deck puts the transistors' null at tt, fine 300):

| copy of finetrim.sv | first step after LOCK | within a code of the right code (typed / wide) | overshoot (typed / wide) | codes over the last 40 us (typed / wide) |
|---|---|---|---|---|
| first block 16, gears | 18 cycles | 5.64 / 6.54 us | 8.53 / 9.03 codes | 272..273 / 297..299 |
| first block 32, gears (the product) | 34 cycles | 6.66 / 8.46 us | 4.53 / 5.03 codes | 272..273 / 297..299 |
| first block 64, gears | 66 cycles | 5.64 / 12.30 us | 2.53 / 3.03 codes | 272..273 / 297..299 |
| 32-cycle blocks, no gears | 34 cycles | never / never | 4.53 / 5.03 codes | 269..276 / 294..302 (limit cycle) |
| 512-cycle blocks (the first cut) | 514 cycles | 30.73 us / never in 60 us | 0.53 / 0 codes | 266..273 / 266..286 (still walking) |

The overshoot is tau / B codes as the reasoning above says (143 / 32 = 4.5); without gears the
32-cycle walk hunts over 7 to 8 codes for good; the 512-cycle walk converges without overshoot but
takes 2 us a code. 16-cycle first blocks would be a little faster but step 18 cycles after LOCK,
inside the loop benches' windows; 64-cycle blocks are slower on the long walk. So the product keeps
32, and the bench logic's case "fine trim" checks it on the typed loop: first step 34 cycles after
LOCK, within one code of the right code from 6.66 us after LOCK on and held there for the 60 us
run, -0.02 ps static phase error over its last 2048 cycles (bench logic, `signoff sim ... logic
--corner tt`, commit b66cad8, 2026-12-21; plots/fine_walk.png from that run).

What the loop benches see: lock_tt and settle none (above). The bench model's steps start 2 us after
the searched lock's LOCK, so its fine code has taken up to about 14 steps of its fast walk there (the
first cut's had not stepped): bench model (`signoff sim ... model --corner X`, schematic blocks,
pllsim; tt at commit 7a1836a, ss and ff at 42a0312, the logic of b66cad8, 2026-12-21) lock_time
0.536 / 0.584 / 0.88 us at tt / ss / ff (doc/results.md's run: 0.528 / 0.584 / 0.904), bw_lock
1.767 / 2.034 / 1.926 MHz at least, pm_lock 78.8 / 81.5 / 74.9 deg, pm_acq 59.1 / 63.0 / 52.6 deg,
bw_acq 13.4 / 15.2 / 15.6 MHz at most: every row met as before. agree (whose start codes come from
the same searched lock, fine code included) and lock_codes (the code after the walk settles) were
not run.

Open: the same walk in transistors. `make settle-fine-tt` runs settle's deck at tt (integer case)
with the fine code preset to 256 and 20 taus (11.4 us) after LOCK; it was not run here (3 to 6
core-hours, doc/failures/settle-cost.md). Until then the transistor figure is pending
(fine-trim-transistor-run).
