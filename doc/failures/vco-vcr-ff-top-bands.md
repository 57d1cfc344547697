# vco (candidate tuned through a resistor): osc stops at ff -40 C in the top coarse codes (fixed: resistor segments, 3 ps step)

What failed: bench osc on every cut of the candidate (developed in spice/vco.sp, 2026-12-21,
`signoff sim signoff/alpcap.toml osc --corner ff --at temp=-40`) and bench osc_vcr on the kept one
(benches/sizing/vco_vcr.sp, commits 37d281e and f534401, `signoff sim ... osc_vcr --corner tt,ss,ff --at
temp=-40,25,125`), schematic: each ff -40 C run stopped with "Timestep too small ... trouble with node
vc" at 24.5 to 36.5 ns, in coarse code 1 or 2 with band 31 (the kept cut: code 2, after band 30 at
VDD - 0.2 V ran at 15.1 GHz), so the run is void and range_high and band_overlap have no figure at
ff -40 C; the same cuts ran through at the other eight corner-temperature runs (ff 25 C tops at
15.3 GHz, ff 125 C at 13.5 GHz). Neither a 2 kohm nor a 500 ohm resistor between VC and the tuning devices'
gates (copies of the run's deck) nor pull-ups on the off segments' inner nodes removed it; 20 and 30 ns
runs of single points (code 1, bands 15 and 31, 6.3 to 10.6 GHz, the same loads) ran through.

Cause: the osc deck's divider (its TSPC first cell) stops above about 10 to 15 GHz at the bench's
4 ps largest step (doc/failures/osc-step-lean-divider.md: the named node is only where Newton gave
up). The candidate's codes do not track the corner: from ss 125 C to ff -40 C one code runs 2.3 to
2.4 times faster (code 2, band 31: 5.0 GHz at ss, about 12 to 16 GHz at ff), where the product ring's
mirror compresses its codes at ff (code 2, band 31, VC = 0.2 V: 4.73 GHz at ss, 6.45 at ff -40 C). The
osc bench's dwell windows are sized for the product's frequencies at ss (a dwell needs 1.5 periods:
code 2, band 31 at VC = 0.2 V at least 4.2 GHz at ss), so the ss figures can't be lowered to make room.
A lower top (coarse weights 1 : 0.4 : 0.7) ran ff further but failed the ss dwells (f = -1).

Fix (open at the time): coarse segments that track the corner: kit resistors for the fixed segments
(their spread is the corner's rscale, 0.8 to 1.2, against a FinFET's 2.1 in switch resistance,
doc/sizing/tables.md ron_nlvt_l40_kohm), or a code weight set from a replica of the ring's speed.

Fixed in the product ring (spice/vco.sp, doc/vco-vcr.md): the fixed segments are kit resistors and
the coarse weights are 1, 0.5, 1.2 (from 1, 1, 2.5): code 3, band 31 at vdd - 0.2 V runs at about 12.4
GHz at ff -40 C and 5.9 GHz at ss 125 C (bench osc, doc/vco-datasheet.md). The stops that remained at
ff -40 C were numerical and are fixed by bench osc's 3 ps largest step (vco-ff-cold-stops.md).
