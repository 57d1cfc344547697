# cp3: replica leg at a different current density than pump 1's leg

What failed: with the amplifiers fixed, Iup1 - Idn3 still spread 0.47 uA over VC 0.15..0.55 V at tt
(1.67 uA at 0.55 V), against +-0.2 uA (R1).

Cause: replica A copied pump 1's UP leg fin for fin (16 fins) but carried I_TZ = 18 uA against pump 1's
20 uA. At 10 % lower current density its source and cascode keep more headroom, so near VDD it droops
less than pump 1 (Idn3 fell 1.5 uA where 0.9 x 2.0 uA was needed). The same held for replica B.

Fix: pump 1's small legs went to 20 fins (1 uA a fin) and the replicas, with bias's VBP3/VBN3 diodes,
to 18 fins: at the nominal trim both run at the same density and droop in proportion. Spread of
Iup1 - Idn3 is now 0.19 uA, of Idn1 - Iup3 0.09 uA (tt). Away from the nominal trim code the densities
part again; the 8-bit trims stay within +-50 %, where the residue is to be measured (open).
