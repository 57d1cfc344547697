# cp3/cp1 at ss, VC near VDD - 0.15 V: pump 3's source leg starves (open)

What failed: benches/pump_tt.sp at ss (0.665 V, 125 C): at VC = VZ = 0.55 V, Idn1 - Iup3 = 7.5 uA
(2.2 uA at 0.15 V) and Iup1 - Idn3 = 1.7 uA; pump 1's UP leg falls to 14.5 uA and the large UP leg to
27 uA (of 70).

Cause: at 0.665 V only 0.115 V is left above VC = 0.55 V for a PMOS source, cascode and switch. Pump 3's
source leg starves like pump 1's UP leg, and amplifier B (NMOS pair, tail at VZ - Vgs) cannot pull GP
low enough to make up for it.

Fix (not yet made): drop the PMOS cascode for pump 3's source leg and its replica only (its current is
set by replica B at VZ anyway), or give amplifier B a PMOS pair in parallel; and size pump 1's UP leg
for a lower Vdsat (more fins) or narrow the usable VC at ss. To be rerun at every corner.
