# The whole transistor loop does not raise LOCK: VZ is drained after power-up (attempt 1 of lock_tt)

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

Cause: not yet found. Candidates: pump 3's two replica loops settling slowly after power-up (its
50 fF Miller caps), pump 2's or the large leg's floating internal nodes when off, the filter's
floating switch nodes. A diagnostic bench (the PFD, the three pumps, bias and filter with REF and DIV
aligned and VC, VZ held, lock mode and acquisition mode, each pump's output current metered) was
started to find which block draws it.

State: lock_tt_flag and lock_tt_ppm stay in signoff/pending, attempt 1 recorded here.
