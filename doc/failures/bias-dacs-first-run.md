# bias: the DACs' first run at tt (benches/dac.sp, transistors, 2026-12-21, commit 69976fa) (open)

What failed:
- Ip DAC: code 16 gives 22.16 uA (aim 20), steps 3.8 to 6.8 % (aim <= 5 %). Cause: each of the chain's
  six mirror steps gains a few % from its output's larger Vds (weak inversion, DIBL), and the gain
  differs between a plain step and one whose extra fins are switched in; NI0 = 4 fins and ND4 = 9 fins
  only re-centred it roughly.
- TZ trim DAC: range 9.58 .. 28.22 uA with 18.93 uA at mid-code (aim 0.9 Ip = 19.9 uA at this Ip), largest
  step 0.39 % of Ip (aim <= 0.5 %) but one step of -0.17 % of Ip: not monotonic. TS: 10.18 .. 30.04 uA,
  20.17 at mid-code, steps 0.13 .. 0.38 % of Ip, monotonic. Cause of the TZ miss not yet isolated (the
  two unit densities, nip and ndl, at different drain voltages are the suspect).
- Fine trim: the DC sweep over its 512 codes did not converge (the drain-switched bits leave floating
  nodes); its zero-code residue reads 0.16 nA at tt, the other figures of that run are not valid.
  Off paths for every switched unit (a device that takes the unit's current when it is off) were
  tried: the ff operating point still failed and the trims' top codes compressed (TZ 255 gave 25.5 uA),
  so that change was taken back.
Fix: open (doc/failures/bias-ff-op.md has the ff operating point).

Attempt 3 (2026-12-20, this pass, benches/dac.sp, schematic):
- TZ: ndl's diode 9 fins (was 8): TZ2..TZ0's units no longer outgrow TZ3. tt: monotonic, steps 0.11 to
  0.37 % of Ip, 8.81 .. 17.42 (code 128) .. 25.96 uA. TS at tt: monotonic, steps 0.13 to 0.38 %, 8.91 ..
  17.69 .. 26.38 uA. ss: the trim sweep stopped at code 225 ("timestep too small", node iref): the top
  codes (master near 1.5 x at 125 C, 0.665 V) have no operating point; the ss trim figures are void.
- Ip DAC: unchanged this pass: tt code 16 = 19.44 uA, steps 3.8 to 6.8 % (ss 21.09 uA, 3.3 to 7.1 %):
  missed (<= 5 %). Cause as before (each mirror step's gain differs between plain and switched fins).
  Next: the chain's switched fins as drain-side units at the same drain voltage as the plain ones
  (a dump to the output's level), or one binary-weighted DAC of units at one density.
- Fine trim: rebuilt by steering (doc/failures/bias-ff-op.md); its sweep runs in four parts of 128
  codes. ss: -170 nA (code 0) .. -0.99 (256) .. +166 nA (511), largest step 1.85 nA (3.5 ps), one step of
  -0.36 nA: not monotonic, and the step exceeds 1 ps. tt: the run with gmin stepping at every code took
  over 20 minutes and was stopped (figures not obtained in this pass). The units run deep in weak
  inversion (0.3 nA a fin), where DIBL makes the units' scale follow their drains' voltage: PB (at VZ)
  and NB (at the mirror diode or a rail) give different unit scales, so the two signs disagree.
  Next: the units at a higher density with a current divider, and both buses at VZ's level.

Attempt 4 (2026-12-21, measurement only, review G5: no circuit change). Bench dac_mm (benches/dac_mm.py)
runs the DAC deck at mismatch seeds 0..8, delvtrand sigma 15 mV on each of the 163 instances of the
bias block and the 236 of the pump copies it measures through (the offsets read back from ngspice
after the alters; seed 0 reproduces bench dac: Ip code 16 19.4372 uA at tt in both). The table and
its runs: doc/pumps-charge.md (make pumps-doc). At ss (commit d4d89ac, schematic): the Ip DAC is not
monotonic at 5 of 8 seeds (steps -9.8 to +30.6 % against at most 5 %), both trims are not monotonic at
7 and 6 of 8 seeds (TZ steps -40 to +90 % of Ip among the visited codes), and the code the calibration
needs is off the end stop (-1 or 256) at 4 seeds for TZ and 6 for TS; the needs' spread (98.7 and 127.3
codes, 33 and 45 % of Ip, with those end-stop seeds counted at -1 or 256, so an underestimate) leaves
0.42 and 0.32 of 3 sigma of room. At seed 0 the fine trim at ss is again not monotonic (-0.36 nA) with
a 1.85 nA step (3.5 ps). This is G5's failing case measured: the unit sources in weak inversion. The
steps near 90 % of Ip are larger than one unit's mismatch explains; at such seeds the legs may leave
their servos' range (not yet read from the runs). Fix: open (unit sources in strong inversion or
degenerated, as G5 asks; a later step, since it reruns every loop bench).

Attempt 5 (2026-12-21, study, spice/bias.sp unchanged): resistor-defined candidates for the Ip DAC and
the pump-3 trims, studied alone at tt, ss and ff and under mismatch beside the drawn block
(doc/failures/bias-ipdac-study.md).
