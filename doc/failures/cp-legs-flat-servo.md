# cp1/cp3: legs not flat over VC at ss, and the regulated-cascode legs that did not fix it (R1, F8)

What failed: the first cut's cascoded legs moved 5 to 9 % over VC at tt, and at ss Idn1 - Iup3 reached
7.5 uA at VC = 0.55 V (doc/failures/cp-ss-high-vc.md). R1 asks each leg within +-1 % of Ip and each
difference within +-0.2 uA over VC = 0.2 V .. VDD - 0.2 V at every corner.

Attempt 1 (2026-12-21, scratch decks, not committed): regulated-cascode legs (source, cascode, one
slvt amplifier holding the source's drain at one threshold from the rail; master in bias built the
same way). Cause of failure: at ss the slvt amplifier holds the source at only 94 mV, so the source ran
in triode (its master's gate fell to 0.11 V and starved the mirror that fed it: 17 of 20 uA), and at
VC = 0.5 V (tt) the cascode ran out of gate drive with 37 mV across it (17 of 19.8 uA). The stack
source + cascode + switch does not fit in 0.2 V at ss.

Attempt 2 (committed): each leg is one plain source (no cascode) whose gate is servoed so that a
replica of it (half the fins, with a copy of the on switch, drain held at VC by an amplifier) carries
a regulated-cascode reference current (flat to 0.1 % down to 0.2 V); the steered node is held at VC by
the buffered dump, so leg and replica see the same Vds. With 4-fin switches the switch drop at ss,
VC = 0.465 V was 67 mV and the UP leg fell 3 %; with 8-fin switches (2.5 uA a fin) it is 35 mV.
Result (benches/pump.sp, transistors): tt every leg within 0.2 % and both differences within
0.05 uA; ss: pump 1's UP leg 2.5 % and pump 3's source leg 1.7 % low at VC = VDD - 0.2 V (PMOS legs:
the leg's Vsd is 0.17 V there, in the knee at 125 C), differences within 0.57 / 0.21 uA. ff: not run
(operating point, doc/failures/bias-ff-op.md).

Still open at ss (PMOS legs near the top of VC). Next step: PMOS sources at half the density (16 fins,
Vov about 30 mV lower) or the usable top at ss set at VDD - 0.22 V; the amplifiers' systematic offset
(about 13 mV at the ends, cp1_amp's two halves) also moves the replica's Vds.

Attempt 3 (2026-12-20, this pass, benches/pump.sp, schematic): with the masters re-ratioed (VBP's master
at 1.25 uA a fin) and the pump-3 references re-sized, over VC = 0.2 .. VDD - 0.2 V: tt: every leg within
0.17 %, differences within 0.04 uA; ff: legs within 0.21 %, differences within 0.04 uA; ss, -40 C: legs
within 0.41 %, differences within 0.07 uA; ss (125 C): Iup1 1.35 %, Iup3 0.81 %, Idn1 0.35 %, Idn3 0.16 %,
d_up within 0.27 uA, d_dn 0.08 uA (the PMOS legs at 125 C near the top). R1 is met at tt, ff, ss at -40 C;
at ss it is missed by the top of the range (Iup1 at VC = 0.465 V): the usable top at ss is lower than
VDD - 0.2 V (to be read from the bench's table at finer VC; open).

Attempt 4 (2026-12-21, no change to the legs' DC design: the servos got Miller compensation,
doc/failures/cp3-servo-oscillation.md). (That compensation is not in the product's
pumps: doc/failures/cp-servo-comp-loop-decks.md.) benches/pump.sp at ss (125 C) on the compensated pumps
(schematic, circuits of commit e24c337): Iup1 1.35 %, Iup3 0.81 %, Idn1 0.35 %, Idn3 0.16 %, d_up within
0.27 uA, d_dn 0.08 uA, leakage 1.39 nA in all: the same as attempt 3 to the last digit shown (a DC
sweep does not see the compensation). R1 at ss, VC = 0.465 V, stays missed (pending pump-r1-ss-top);
at tt every leg within 0.15 % and both differences within 0.04 uA, at ff 0.20 % and 0.04 uA
(met, as before). Next step as before: the PMOS sources at a lower density (more fins at the same current)
or a usable top at ss read from a finer sweep.
