# pfd: pump 1's and pump 3's pulses apart by 3 to 4 ps on their real loads (F9)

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
gate to a heavy load). Stand-ins at vmd are not exact copies of switches whose sources and drains
move: with plain fin-for-fin stand-ins the skews were 0.4 to 0.6 ps (tt, ss); a stronger final
inverter (5 to 7 fins) moved them by under 0.1 ps, so the last fins were trimmed instead, with
n devices on VSS (charge in the upper half of the swing: they delay a fall more than a rise) to
trim the two edges apart. All eight skews then sit within +-0.25 ps at tt, ss and ff (1 ps
steps; figures in the report and spice/pfd.sp's comments). The dummies follow the pumps' switch
sizes: a change in cp1, cp2 or cp3 needs benches/pfd.sp rerun at each corner and the trims redone.
