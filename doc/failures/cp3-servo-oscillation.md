# cp1, cp3: the legs' servos oscillate at rest (pump 3's sink servo near 3.5 GHz at tt; all four at ff) (open)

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
