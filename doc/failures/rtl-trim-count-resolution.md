# rtl: forced-UP slopes can't be told apart by counting DIV

**What failed** (on paper, before the trim was written). The plan's sink trim compares "forced-UP
slopes with pump 3 on and off". With the plan's loop (Ip = 20 uA, Cz + Cp = 13.5 pF, KVCO about
2.6 GHz/V, N = 16) a forced UP without pump 3 moves VC 1.5 V/us, so it leaves the usable VC
(0.15 V of room) in about 100 ns; two count windows over that ramp differ by about 1 DIV count.
With the presets released, a count taken with nothing forced is not open-loop at all: the PFD's
own pulses drive the pumps (the force is ORed into the PFD's output, spice/pfd.sp), so VC does not
hold. And during a forced UP at M = NINT the DIV clock runs faster than REF as VC rises, so the
PFD's DN side stays on for much of each cycle.

**Cause.** A count resolves frequency, not slope: it needs a steady frequency over a long
window, which a 20 uA ramp on 13.5 pF never gives inside VC's range.

**Fix** (rtl/trim.sv). Compare charges, not slopes: each ramp is followed by a HOLD (FUP = FDN = 1,
EN3 = 0: pump 1's legs cancel, VC and VZ keep the ramp's charge) and a full count window. Sink:
FUP with pump 3 for 10 L cycles against FUP alone for L cycles (equal counts when
Iup1 - Isink3 = Iup1 / 10); source: FDN with pump 3 mirrored about a ramp-less HOLD. Pump 1's own
UP/DN mismatch acts the same in every HOLD and cancels in each comparison. During a forced UP the
MASH holds M = 24 (DIV slower than REF, DN pulses of t_rst only), during a forced DN M = 7. In the
Icarus plant (tests/rtl/plant.sv, behavioural) the trims land within 0.01 Ip of both targets
(case bringup). Still open: whether the PFD, pumps and filter behave so on transistors (the
HOLD's drift, the kick's share of Cp); the model's logic bench and the spe bench judge it.
