# loop: the ring tuned through a resistor in the loop: the clean-clone CI missed settle at tt and agree at ff (open)

What was built (commits 9e232be .. 0d11948, 2026-12-21; the design of those commits, not the
product's): spice/vco.sp the ring tuned through a voltage-controlled resistor (review G1; its osc runs
meet range_low, range_high and band_overlap at all nine corner-temperature points, its tuning path
0.58 to 0.70 ps through the locked loop: doc/vco-vcr.md at those commits); the filter rescaled to it
(Rz 1.47 kohm, Cz 38.8 pF, Cp 1.01 pF); the model bench's osc levels over the usable VC; the logic's
gain hold stepping the Ip code with the ring's gain along the band (rtl/trim.sv, a table from
tools/kvco_shape.py) and the gain trim's target at 15.7 MHz; the retrim's REST fix (below); the
model's M count and the lock detector's fractional switch point; lock codes regenerated.

What failed: the clean-clone `.ci/run` of 0d11948 (2026-12-22, HOME empty, CI=true): exit 2,
SIGNOFF FAIL, 2496 s; 15 of 27 items passed. Met there: range_low, range_high, band_overlap at
nine points, lock_time, bw_lock, pm_lock, pm_acq, bw_acq at tt, ss, ff (bench model: bw_lock at least
1.8 MHz), lock_tt (480 ns), cycles at every corner, agreement at tt (5.12 %) and ss (6.92 %), settle
at ss and ff, logic, reset. Missed:
1. settle at tt: its fractional case's deck stopped at 101.8 ns ("cause unrecorded") with each of
   the bench's three solver settings (chgtol 1e-16 with xtrtol 2, gear, xtrtol 1; 100 ps largest
   step); the integer case ran through. A fourth setting, a 50 ps largest step (chgtol 1e-16, xtrtol
   2), stopped at 101.87 ns too (bench settle, tt, the fractional case alone, the sources of
   0d11948, 2026-12-22).
2. agree at ff: "no DIV edge near REF's edge 4 in the deck": at the hold's end (8.16 ns) VC fell
   from 0.360 to 0.233 V within about 10 ns and came back by 50 ns (the deck's agree_deck.txt),
   which is a pulse of about 130 fC on VC's 1.02 pF: pump 1's acquisition legs on for about 1.4 ns,
   as when the detector holds a pulse over the hold's release. At tt and ss the same bench ran.

State: the product keeps the mirror-fed ring and its loop (the design of 710644e); the ring tuned
through a resistor and the loop's changes for it stand in the commits named above, for the next
pass. Next: settle's fractional deck on this ring (a smaller largest step around 100 ns, or the
cause of the stop), and agree's hold released with the detector at rest at ff; then the whole CI.

The retrim finding (rtl/retrim.sv, found in this work): REST restarted whenever the fine code moved
more than one code from the code REST began at, so a REST begun at an end of a three-code dither
restarted at every swing and no round came (the logic bench's case C1 failed at gain targets 14.0,
14.5 and 15.7 MHz, passed at 13.75 and 15.0: pllsim logic, LOGIC_CASES=warming, 2026-12-21). The fix
(REST holds while the codes stay within three adjacent codes) passed C1 at every target tried and
tb_alpcap_logic's c1 (commit 0992799); it is not in the product's logic yet (it can move the lock
codes, which the loop benches then rerun).
