# cp3: replica amplifiers could not reach the gate voltage the ends of VC need

What failed: in the first cut of cp3, amplifier A (holds replica node XA at VZ, drives the sink gate GN)
had an NMOS input pair and amplifier B a PMOS pair. In benches/pump_tt.sp at tt, XA sat 34 mV below VZ
at VC = VZ = 0.55 V and XB 24 mV above VZ at 0.15 V; Iup1 - Idn3 fell from 2.1 to 0.94 uA at 0.55 V
(spread 1.2 uA against the +-0.2 uA of R1).

Cause: a five-transistor amplifier's output cannot go below its tail node (NMOS pair: VZ - Vgs) or
above it (PMOS pair: VZ + Vsg). At high VC pump 1's UP leg starves and GN must fall to follow it, which
the NMOS pair's tail (0.35 V at VZ = 0.55 V) forbade; the same held for GP at low VC.

Fix: amplifier A takes a PMOS pair and amplifier B an NMOS pair (each can swing its gate the way the
end where pump 1's opposite leg starves needs), and pump 3's legs and their replica copies became slvt
so that GN (~0.23 V) and GP (~0.44 V) also stay inside the other end's range. XA and XB now sit within
6 mV of VZ over 0.15..0.55 V at tt.
