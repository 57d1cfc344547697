# pfd: pump 1's and pump 3's pulses apart on their real loads (F9)

## First cut (first-cut pumps)

**What failed.** benches/pfd.sp (the PFD loaded by cp1, cp2, cp3 with bias and lf, and wdet), run
on the first-cut PFD (72 devices): UP against UP3 2.4 ps at tt, 3.2 ps at ss; DN against DN3
3.0 ps at tt, 4.0 ps at ss (rise at VDD/2); UPB against UP3B 2.1 and 2.9 ps. The first cut's own
bench put 0.3 fF on every output and read under 0.001 ps ("aligned by construction").

**Cause.** The two pairs were one circuit but not one load: UPB drove 12 fins of pump-1/2 switch
gate through a one-fin pass gate, UP3B 4 fins of pump-3 gate; DN carried 12 n fins and the window
detector, DN3 4 p fins. At 9 ps of static phase error per ps (F9) this is 20 to 35 ps.

**Fix.** Every output now carries its own pump's switches plus dummy devices standing for the
other pump's (and the window detector's input on UP3, DN3), sources and drains on a mid-supply
node vmd, and each pair is driven through one AOI21 stage and two equal final inverters (no pass
gate to a heavy load). With the first-cut pumps all eight skews sat within +-0.25 ps at tt, ss
and ff after trimming the last fins.

## Second pass: the rebuilt pumps

**What failed.** After the pumps and bias were rebuilt (8-fin slvt switches, a large leg whose
switches are driven by NAND and NOR gates in cp1 and cp2), benches/pfd.sp at tt (main, 2026-12-20)
read skews up to 2.4 ps (skew_dnb_dn3b_fall_ps -2.41): the dummies still stood for the first-cut
switches (lvt, 4 to 12 fins, no gate inputs).

**Attempts** (all schematic, signoff sim; sizing bench benches/sizing/pfd_skew.sp = pfd.sp's first
three cycles; 2026-12-20, the work merged at bc7f5dc):

1. Dummies redone for the rebuilt loads (spice/pfd.sp's table): each switch's stand-in the same
   device (8 fins slvt) with its channel on vmd; the NAND and NOR inputs of cp1 and cp2 (12 fins a
   net) and wdet's input stood for by their own device types with sources and drains where the real
   ones sit in lock mode (ACQ low); devices of one type in one bias merged. 25 dummies became 18:
   124 devices in all (131 before). With the old output pair (5-fin final inverters), pfd_skew at
   tt, VC = VZ = VDD/2: skew_max_ps 0.167 (merge 64a93e2 with the pair's sizes set back to the
   first cut's in a copy, not committed).
2. Output pair stronger: AOI21 6 fins, x inverter and pass gate 5, final inverters 10 (each
   output carries about 30 fins of gate: fanout 1.5). pfd_skew at VC = VZ = VDD/2: skew_max_ps
   0.113 (tt), 0.174 (ss), 0.089 (ff); t_rst 15.9 / 20.1 / 12.9 ps.
3. benches/pfd.sp itself on attempt 2 (tt, commit a1ea99e) read 0.430 ps (skew_upb_up3b_rise_ps),
   four times pfd_skew's. **Cause:** the bench held PRE high, so the filter's switches tied VC and
   VZ to VMID, and VMID was still low at k = 2 (the bias starting from the supply ramp, with the
   filter's capacitors on VMID through those switches): VMID 24 mV, VC 13 mV, VZ 5 mV at 8.99 ns,
   tt (the same circuit run through pfd_skew with PRE high, not committed). The real switches'
   channels sat near VSS while the stand-ins' sat on vmd (0.35 V): an n switch with its channel
   low carries more gate charge, a p switch less, so UP3 and UP3B (n switches of pump 3 and p
   stand-ins) ran late and DN3, DN3B early. The loop never puts VC there (usable range 0.2 V to
   VDD - 0.2 V).
   **Fix:** benches/pfd.sp holds VC and VZ at a set point in the usable range (presets open, .ic,
   parameter vce as in pfd_skew; default VDD/2) and prints v_vc, v_vz at k = 2 and at the end.

**What is left.** The stand-ins' channels sit on vmd, a fixed VDD/2, while the real switches'
follow VC and VZ; the skews move with VC by about 0.2 ps a 0.15 V (each output carries a real
switch of one type and a stand-in of the other, and a lower VC makes n switches heavier and p
switches lighter, so the two errors add). pfd_skew at the usable range's ends
(vce = 0: 0.2 V; vce = 1: VDD - 0.2 V): 0.27 / 0.28 ps (tt), 0.37 / 0.40 ps (ss), 0.23 / 0.26 ps
(ff), within F9's 0.5 ps. A closer match would need the stand-ins' channels on a node that follows
VC (a PFD port, and gate kicks into the filter) or a still stronger final stage; neither is needed
for F9 now. At k = 2 the bias is still starting from the supply ramp
(doc/failures/bias-start-settling.md); whether the legs are at their currents there was not
measured (benches/pfd.sp's VC ends its 64 ns within 0.1 mV of its start). benches/sizing/
pfd_skew_late.sp reads the skews at k = 25 instead (VMID at 0.350 V at tt, 0.332 V at ss):
skew_max_ps 0.113 at tt, 0.174 at ss (commit 95efd80), as at k = 2 to 0.001 ps. Not run at ff.

## Third pass: each leg's charge per pulse on the real loads (review G4)

**What failed.** Gate crossings (skew_max_ps above) do not say how much charge each leg gives: bench
charge reads each leg's equivalent width (its output switch's channel charge per cycle over its
current). Pump 1's UP leg (PMOS pair on UPB, UP) against pump 3's UP3 leg (NMOS pair on UP3, UP3B),
and the DN pair the same way mirrored, before this pass: up to +2.62 / -1.25 ps at ss, VDD - 0.2 V
(doc/pumps-charge.md of the first pass), against 0.5 ps.

**Attempt 1 (2026-12-21, withdrawn).** Every leg switch of pumps 1 and 3 made an n+p pair (8 fins of
each, the n half on the signal, the p half on its complement, the replicas' switch copies likewise),
so that pump 1's and pump 3's legs cut the pulse with the same devices; the PFD's switch stand-ins
and vmd removed (every output then drove one real n+p pair). Bench charge, 0.35 V, schematic
(circuit of commit b1891cc, bench of 4f9f873, 2026-12-21): ss dw UP -9.77, DN +9.79 ps, net +99.3 nA;
ff -13.88 / +14.25 ps, +145.1 nA. The widths now followed the legs' source type (PMOS-source legs
24 to 25 ps at ss, NMOS-source legs 15 ps) instead of the switch type, and the partners of the
integral path are of opposite source type, so they parted by more. Cause not isolated: a
transmission gate whose channel sits near VDD/2 has both halves off at the crossing as well, so it
does not close the gap the single pairs have; its halves then conduct the leg's stored charge
unequally. Withdrawn: spice/cp1.sp, cp3.sp and pfd.sp keep single-type pairs (commit e24c337).

**Now (the servos compensated, commit e24c337, bench charge, schematic, 2026-12-21):** dw UP / DN (ps) tt -1.48 / +0.94 at 0.2 V, +0.30 / +0.14 at
0.35 V, +0.97 / -0.21 at the top; ss -0.20 / -0.02, +2.10 / -1.30, +2.64 / -1.26; ff -1.58 / +1.38,
-0.11 / +0.24, -0.41 / +0.97 (doc/pumps-charge.md): within 0.5 ps at tt 0.35 V, ss 0.2 V and ff 0.35 V,
every window alike (the servos no longer move them). Bench pfd on the same circuits
(spice/pfd.sp as before; commit 188a2d9, schematic, 2026-12-21): skew_max_ps 0.116 / 0.178 / 0.128
ps and t_rst 15.98 / 20.12 / 12.93 ps at tt / ss / ff (0.113 / 0.174 / 0.089 and 15.9 / 20.1 / 12.9
before), within F9's 0.5 ps; every output's complement crosses 2.5 to 3.6 ps before it
(skew_up_upb_ps -2.52 at tt, -3.39 at ss), which sets where each steering pair's gates cross.

**Open.** The pair type's effect moves with VC (the NMOS pair narrower at low VC, wider at high VC and
at ss), so a fixed delay on one pair can't hold 0.5 ps over the range. Next: the crossing level of each
output pair moved toward its switches' conduction (PFD outputs that drive PMOS pairs: UP, UPB, DN3,
DN3B; NMOS pairs: DN, DNB, UP3, UP3B), sized on bench charge at ss and both VC ends.
