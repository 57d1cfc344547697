# vco (candidate tuned through a resistor): osc stops at ff -40 C in the top coarse codes (open)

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

Fix (open): coarse segments that track the corner, so that code 3 at ff runs near the product's
15 GHz: kit resistors for the fixed segments (their spread is the corner's rscale, 0.8 to 1.2, against
a FinFET's 2.1 in switch resistance, doc/sizing/tables.md ron_nlvt_l40_kohm), or a code weight set
from a replica of the ring's speed. Until then the candidate's ff -40 C figures are missing
(doc/vco-vcr.md).
