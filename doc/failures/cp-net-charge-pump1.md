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
