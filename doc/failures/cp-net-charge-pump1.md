# cp1: the net current at zero phase error is +62 nA in lock at tt (F3 target +-5 nA) (open)

What failed: benches/charge.sp (PFD firing with REF and DIV aligned through equal 100 ohm sources,
pumps, bias, window detector as load; VC = VZ held), tt, lock mode, VC = 0.2 V: net +60 nA, of which
pump 1 +62 nA, pump 2 -0.06 nA (switches open, bias removed: F3's part for pump 2 is met) and pump 3
with the fine trim's zero-code residue -1.8 nA (buffered dump: met).

What is known: the DC difference of pump 1's legs (Iup1 22.2 uA, Idn1 20.7 uA at tt, benches/pump.sp)
over t_rst of about 25 ps accounts for about 9 nA. The rest is not yet explained: candidates are the
8-fin slvt switches' channel charge (no dummies yet), the dump buffer's offset (cp1_amp's two halves,
about 10 mV at the range ends) times the steered nodes' capacitance, and the servo gates GU/GD kicked by
the switches' gate-drain capacitance.

Fix: not made. Next: split pump 1's figure by leg (UP alone, DN alone), add half-size dummy switches
on VC, and balance Iup1 and Idn1 at mid-code (bias: the masters' feeds differ by one mirror flip).

Attempt 3 (2026-12-20, this pass): pump 1's large leg and pump 2 had switches that kept toggling in
lock (the large leg's pair on UP/DN whatever ACQ; pump 2 opened but its dumps floated). Both now stay
still while ACQ is low (large leg: output switch open, dump switch closed, gates NAND/NOR with ACQ);
the masters were re-ratioed (doc/failures/cp-midcode-differences.md), which brings Iup1 and Idn1 within
1.5 % at tt. Result (benches/charge.sp, lock, VC = VZ = 0.35 V, schematic): net -25.0 nA at tt (pump 1
-16.7, pump 2 -0.003, pump 3 with the fine trim's residue -8.3), -22.4 nA at ss (-14.3, -0.0006, -8.1);
ff did not run (the PFD's input stopped at REF's first edge, 3.42 ns, "timestep too small"; spice/pfd.sp
is being resized in its own block work). From the legs' DC differences alone the pulses leave -1.8 nA
(pump 1) and +1.7 nA (pump 3): the rest is switching charge, now of the other sign.
Still open (+-5 nA not met). Next: dummy switches (half size, gates on the complements) on VC and VZ,
and a stronger dump buffer (the buffer carries the UP and DN legs' difference while one pulse is on).
