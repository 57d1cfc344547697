# cp1, cp3: the legs' servos oscillated at rest (pump 3's sink servo near 3.5 GHz at tt; all four at ff) (compensation designed, not in the product yet)

What failed: bench charge's windows (review G3) did not agree: at tt, VC = VZ = 0.35 V, lock, pump 3's
net current over four 20 ns windows read +15.4, +11.3, -3.0 and -13.8 nA (trial run of the new bench,
2026-12-21, schematic), and pump 3's UP3 leg's equivalent width 12.7 to 19.5 ps while its current held
within 0.06 % (the review's "settled copy" saw the same kind of spread: -15.3 nA in one window, -15.9 to
-19.6 in later ones). The same trial at ff moved pump 1's figure instead (+5.6, +8.0, -7.6, -1.6 nA).

Run: benches/sizing/charge_drift.sp (bench charge_drift: the same circuit held in lock for 600 ns of
REF), tt, 2026-12-21, schematic. Pump 3's net over fifteen 40 ns windows ran between -11.1 and +13.7
nA and back, with no trend (mean about +1 nA); pump 1's stayed within -1.0 to -1.5 nA. Of the servo
gates, pump 3's sink-leg gate GN swings 22 mV peak to peak (0.304 to 0.326 V) at 3.51 GHz, already at
rest in the last 50 ns before REF starts; GP (the source leg) holds within 0.06 mV, pump 1's GU within
0.5 mV. The pulses sample the leg's current 250 million times a second: the 3.51 GHz swing aliases to
a 10 MHz beat, so each 20 or 40 ns window catches a different part of it.

At ff (bench charge, VC = VZ = 0.35 V, commit 7df844e's deck, 2026-12-21, schematic) every servo gate
swings at rest: GU 74.4, GD 69.1, GN 64.9, GP 63.0 mV peak to peak over the last 50 ns before REF starts,
and the net current's four lock windows spread by 14.8 nA, the acquisition windows by 89.7 nA (pump 1's
large leg). At tt (the same bench) GN 22.2, GD 7.0, GU 0.54, GP 0.10 mV. The frequency at ff was not
read (no waveform kept); that all four swing alike at ff points to a cause they share (the masters in
bias, the amplifiers' 0.25 uA loads VBPC and VBNC) as much as to each loop.

Cause at tt: the sink leg's servo loop (amplifier XAA driving GN with CGN = 50 fF, replica NRN / NRX, the
reference's regulated cascode NGS / NGC / NGA at node XA) is unstable at tt: the high-impedance node XA
(a cascode against the replica's drain) gives a pole near the one CGN sets, so CGN is not dominant.
This is inferred from the loop's structure and the frequency; it was not yet confirmed by a loop-gain
run. The source leg's loop (XAB, GP) is the mirror image with an NMOS reference and holds.

Fix: not made (circuit changes to the pumps are a later step: each reruns every loop bench). To try:
a capacitor at XA (and at XB, for symmetry) large enough to make that node the dominant pole with CGN
a zero-compensated second pole, or CGN moved to a Miller position across XAA; a loop-gain bench
(a broken loop at GN with the servo's real loads) at tt, ss and ff, both VZ ends. Bench charge prints
each servo gate's swing at rest (rest_pp_*_mv) so the fix shows there.

## Fix (2026-12-21): Miller compensation across each replica

Reproduced without the PFD: benches/sizing/cp_servo.sp (new: bias, one cp1 and one cp3 in lock with
the switches still, VC = VZ held, then a 2 fC kick on each servo gate in turn) at ff, VC = 0.35 V, on
main's pumps (schematic, 2026-12-21): GU 75.6, GD 69.8, GN 65.7, GP 63.5 mV peak to peak at rest, the
same as bench charge's rest window. So the cause is in each servo loop and its bias, not the pulses.

Cause, confirmed by loop gain: each servo has two high-impedance nodes, the gate (amplifier output,
50 fF) and the replica's drain XU (XD, XA, XB: the replica against the regulated-cascode reference,
about 6 fF). Loop gain with the loop broken at the amplifier's input (1 H in series, 1 V AC through
1 F; a scratch copy of the deck, not committed), ff, VC = VDD - 0.2 V, GU: 50 fF alone crossed over at
7.2 GHz with -7 deg of phase margin; 500 fF at the gate still crossed at 2.3 GHz with 10 deg (the
second pole, XU's, sits near 250 MHz and the loop's gain is 68 dB at 1 MHz).
A larger gate capacitor alone would need several pF a servo.

Fix (spice/cp1.sp CMU/RMU, CMD/RMD; spice/cp3.sp CMN/RMN, CMP/RMP): a Miller capacitor of 600 fF with a
10 k nulling resistor from each gate to its replica's drain, and 200 fF from the gate to its rail
(kicks). The Miller path splits the two poles (the gate's pole falls, XU's rises to about gm/C of the
replica) and the resistor, about twice 1/gm of the replica, puts the path's zero in the left half
plane. In the same scratch loop-gain deck over tt, ss, ff and VC = 0.2 V, 0.35 V, VDD - 0.2 V, all four
servos: crossover 15 to 172 MHz, phase margin at least 71 deg (ss, GP, 0.35 V; ss, GU, 0.35 V 74 deg).

Runs on the fix (schematic, commit e24c337, 2026-12-21):
- benches/sizing/cp_servo.sp (make cp-servo-CORNER-POINT; tt, ss, ff at 0.2 V, 0.35 V, VDD - 0.2 V; the
  tt and ff runs on the deck of e24c337, the ss runs on 188a2d9's, which differs in comments only): at
  rest every gate within 0.01 mV peak to peak (the largest, 0.0095 mV on GD at ss, 0.2 V, is the bias
  still starting at 100 to 150 ns); after the 2 fC kick the gate's swing the other way (kick_os) is
  5.7 to 11.9 % of the kick at ff, 6.3 to 14.1 % at tt and 6.1 to 17.2 % at ss (GP, 0.35 V). A loop of
  one integrator and one further pole, kicked at its integrating node, swings back 23 % at 45 deg of
  phase margin, 16 % at 52 deg and 9 % at 60 deg, so by this measure too every servo is at about 50
  deg or more; 15 to 35 ns after the kick the gate moves by at most 0.73 mV (ss, top, GP, against its
  kick's 8.25 mV: the slow end of the compensated loop at ss, not a ring).
- bench charge (make charge-CORNER-POINT): the four rest swings are 0.0001 mV or less at every corner
  and VC point, and the four lock windows agree to 0.29 nA or better (they spread by 31.1 nA at
  tt and 14.8 nA at ff, 0.35 V, before); doc/pumps-charge.md.
The servos' start from power-up (bench bias_start, tt, circuits of e24c337, schematic, 2026-12-21):
between 100 and 200 ns every leg now moves by at most 0.39 % (Idn1 -0.36 %, Idn3 -0.39 %, Iup3
+0.39 %, Iup1 -0.09 %, pump 2 -0.17 %), where before they moved by up to 24 % (Idn1; Idn3 12 %, Iup3 8 %:
doc/failures/bias-start-settling.md): the slow start was mostly these servos. Not run at ss and ff.

## Not in the product yet (2026-12-21)

The compensation above (commit e24c337) stopped the model bench's detector deck on the way to the lock
codes (doc/failures/cp-servo-comp-loop-decks.md), so spice/cp1.sp and cp3.sp are as before it
and the servos still oscillate at rest in the product; doc/pumps-charge.md's figures are those of
e24c337 (compensated).
