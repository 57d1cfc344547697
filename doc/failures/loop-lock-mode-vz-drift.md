# The whole transistor loop did not raise LOCK: the pumps' charge at zero phase error (lock_tt attempts 1 and 2)

What failed: `signoff sim signoff/alpcap.toml lock_tt --corner tt` (all ten blocks as transistors,
the logic through d_cosim, 400 ns, from power-up with VC = VZ = 0.344 V and a first phase error of
637 ps). The loop acquired: WIN_N held from the 17th reference cycle, ACQ went off at 259.5 ns (the
48th cycle in the narrow window), but WIN_N dropped at the 80th cycle, one short of the 16 more that
LOCK needs, and stayed out to the end. lock_flag = 0, freq_error_ppm = 172 over the last 24 cycles.

What the waveform shows (VC and VZ averaged over 20 ns windows, from the run's lock_wave.txt): VC
stays at 0.34477 to 0.34490 V (the frequency is held), while VZ falls steadily through both modes,
0.34554 V at 100 ns to 0.34416 V at 380 ns, so the current through Rz from VC to VZ grows from
-160 nA to +140 nA. Something draws a slowly growing current out of VZ (about 65 nA from Cz plus
what Rz brings, some 200 nA at the end). In acquisition the proportional path carries that current
with a phase error of a few ps; after ACQ goes off, pump 1's 20 uA needs 140 nA x 4 ns / 20 uA = 28 ps,
and growing, which is outside the 20 ps narrow window. This is review R3's and R7's lever at work.

Ruled out: the oscillator's tuning gate (33 pA into VC, measured at tt); the oscillator's own drift
after a power-up start (16 ppm over 300 ns, vco alone, tt).

Cause: the pumps' charge does not balance at zero phase error. benches/charge_tt.sp (the PFD, the
three pumps, bias and filter; REF and DIV aligned, VC and VZ held at 0.3447 V, each pump metered; tt,
mid-code trims) gives a net 61 nA drawn from the filter in lock mode: pump 1 -58 nA, pump 2 (off, its
switches still toggling) +26 nA, pump 3 -29 nA; -340 nA in acquisition. DC mismatch of the legs
accounts for only about 5 nA of pump 1's share (pump bench: Iup1 20.64, Idn1 21.38 uA at 0.35 V, over
25 ps pulses); the rest is charge that the switching leaves (injection and sharing with the dump
nodes), review R4's case. Carried by the proportional path that is a static error of about 14 ps in
acquisition but about 110 ps in lock (61 nA x 4 ns / 2.2 uA), which the loop heads for with the slow
lock-mode time constant: the growing VZ drain seen above. (The "growing" is the loop moving there,
not a block settling: the bench's currents are the same at 40 to 80 ns and 200 to 240 ns.)

Attempt 2: the pump-3 sink trim preset goes from mid-code 0x80 (18 uA) to 0x40 (12 uA), standing in
for the fine trim in lock that is not built yet (benches/lock_codes.inc says so). Measured with
charge_tt at 0x40: net -21 nA in lock (pump 3 now +10.6 nA) and -298 nA in acquisition, a static
error of about 10 ps in lock (21 nA x 4 ns / 8.2 uA) and 11 ps in acquisition, so the mode switch
moves it little. The price: in lock Iup1 - Idn3 is about 8 uA, so Cz's scaling for UP errors is about
2.5 times, not 10 (DN errors keep 10 times), until the pumps' switching charge is mended at its source
or the plan's finer trims exist. A second variant, 0x20 (9 uA: about 0.4 ps in lock, 10 ps in
acquisition), ran beside it in a separate clean clone's CI.

Result (clean clones' .ci/run, CI=true, empty HOME, 2026-12-20; transistors, tt): both presets lock.
At 0x40: ACQ off at 263.5 ns, LOCK at 327.5 ns and held to the end, 17.7 ppm over the last 24 cycles.
At 0x20: ACQ off at 267.5 ns, LOCK at 331.5 ns, 2.1 ppm. The preset kept is 0x40 (its static error
is the same in both modes, and it keeps more of the lock-mode scaling than 0x20).

A miss of the bench's own on the way: lock_flag was judged over 320 to 400 ns, but LOCK can't rise
before 64 reference cycles after the first in-window cycle, which put it at 327.5 ns; that run read
lock_flag = 0 for a loop that locked. The window is now 340 to 400 ns (LOCK held for the last 60 ns,
and ACQ off there), and the run was repeated with it.
