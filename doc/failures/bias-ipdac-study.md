# bias: the DACs under mismatch, a resistor-defined redesign studied outside the block (G5; open)

What failed: review G5 (doc/failures/bias-dacs-first-run.md, attempt 4): the drawn block's DACs run
their unit devices in weak inversion, so one instance's 15 mV offset moves a unit by a third; under
mismatch the Ip DAC is not monotonic and its steps pass 5 %, and neither pump-3 trim is monotonic.

Why a denser unit alone does not fix it: the project's mismatch (architecture, "Mismatch") is one
delvtrand draw an instance whatever its fins, sigma 15 mV. A transistor unit at gm/ID = 8 /V (the
review's bound) still moves by 8 x 15 mV = 12 % an instance, and a source resistor carrying 0.2 V
leaves 15/240 = 6 %. The Ip DAC's steps are 4.5 % against a 5 % limit, so a step may move by 0.5 %
only; the trims' carries need a 64-LSB segment to match the 63 LSB below it within one LSB (1.5 %).
Neither holds with transistor units of any density. The candidates below make every ratio between
codes a ratio of resistors (ideal in this kit, scaled together by rscale) and leave the transistors'
offsets a scale common to all codes (a gain error, which the gain trim and the trims' range take).

## Ip DAC candidate (benches/sizing/bias_ipdac.sp; bench bias_ipdac, make bias-ipdac-CORNER)

Ip/2 = vref / R_above(code), R_above(code) = rs x 1.045^(16 - code) the resistance from VDD down to tap
"code" of a string; two strings (codes 31..16 and 15..0) so a foot sits at most 1.94 vref below VDD;
one NMOS pass device draws the current into nip (the current is nip's: no mirror after the string), a
PMOS switch on P4 picks the string, and a tree of PMOS switches that carries no current takes tap
"code" to a cascoded amplifier that holds it at VDD - vref. vref = 2 uA x 50 kohm = 100 mV from a
degenerated copy of IREF. Code 16 is set to the drawn block's nip current at tt, 10.04 uA (Ip =
19.44 uA through pump 1).

As drawn (bench bias_ipdac, make bias-ipdac-CORNER, commit b208b6c, 2026-12-21, schematic; every code, one
sweep from code 31 down):

| corner | code 0 uA | code 16 uA | code 31 uA | steps % | range (31/0) | monotonic |
|---|---|---|---|---|---|---|
| tt | 5.007 | 10.041 | 19.164 | 4.34 .. 4.47 | 3.83 | 1 |
| ss | 5.191 | 10.133 | 18.625 | 3.84 .. 4.35 | 3.59 | 1 |
| ff | 5.033 | 10.134 | 19.518 | 4.46 .. 4.49 | 3.88 | 1 |

Under mismatch and beside the drawn block (bench bias_ipdac_mm, benches/sizing/bias_ipdac_mm.py,
delvtrand sigma 15 mV on each of the candidate's 105 instances and, with other draws, on each of the
drawn bias block's 163; seeds 1..8, seed 0 as drawn; both read at nip, the block alone without the
pumps; commit b208b6c, 2026-12-21, schematic). Steps and code 16 over seeds 1..8; monotonic over 0..8;
the spread is the sample standard deviation of code 16's current in % of its mean; range is the least
code 31 / code 0 ratio:

| corner | candidate steps % | monotonic | code 16 uA (spread) | range | drawn: seeds with an operating point | drawn steps % | monotonic | code 16 uA (spread) |
|---|---|---|---|---|---|---|---|---|
| tt | 4.11 .. 4.48 | 1 | 8.51 .. 12.86 (15.6 %) | 3.77 | 8 of 8 | -68.2 .. 55.8 | 0 | 0.91 .. 50.28 (136 %) |
| ss | 3.13 .. 4.61 | 1 | 8.88 .. 12.35 (12.3 %) | 3.45 | 6 of 8 | -51.1 .. 39.2 | 0 | 1.89 .. 35.84 (87 %) |
| ff | 4.30 .. 4.50 | 1 | 8.08 .. 13.71 (19.5 %) | 3.79 | 6 of 8 | -81.5 .. 95.2 | 0 | 0.47 .. 77.03 (167 %) |

The candidate meets G5's Ip rows at every seed and corner (monotonic, steps at most 5 %); its common
scale spreads by 12 to 20 % (the gain trim's work), against 87 to 167 % for the drawn chain. The drawn
block's sweep found no operating point at seeds 1 and 4 at ss and 0, 4 and 8 at ff (ff's seed 0 too, in
this deck: trims at mid-code, fine trim at 256, swept from code 31 down); those seeds are counted, not
judged. The ss worst step (3.13 %) is at code 30 -> 31 of a seed 20 % high: the pass device's headroom.

Attempts on the way (bench bias_ipdac and the mismatch script, tt, ss, ff, 2026-12-21, not committed
one by one):
1. One string over the 32 codes (the foot 3.91 vref below VDD, vref 80 mV), a plain five-transistor
   amplifier: the current did not follow the code (25.9 uA at every code): IREF never reached the
   master (a missing connection in the study deck). Then steps 3.88 .. 4.32 %: the amplifier's gain
   was about 11 (its output-side input device near triode), so the tap's error moved 8 mV over the
   codes on an 80 mV vref.
2. Denser tail, loads at 2 uA: gain about 15; steps at ss 3.6 .. 4.2 %.
3. Under mismatch (first script, 8 + 8 input instances, 4 + 4 degenerated loads): steps stayed 4.0 ..
   4.4 % at tt but code 16 spread 20 % (7.8 to 13.2 uA): 15 mV offsets against 70 mV of vref; one seed
   had no operating point at code 31 (the pass device out of headroom).
4. Two strings with one pass device each, switched at the amplifier's output: the 15 -> 16 step then
   carried the two pass devices' offset difference through the amplifier's finite gain, 5.03 % at tt
   and 5.38 % at ss at the worst seed. One pass device with a switch at its drain replaced them.
5. Cascodes on the pair (gates at vr): the tap's error over the codes fell from 2.7 to 2.0 mV at tt.
Open in the candidate: the range at ss is 3.59 (the drawn chain's design range is 3.91); the pass
device's headroom at code 31 at ss (pass Vds about 0.1 V) compresses the top steps; vref (100 mV) is
limited by that headroom, and the common scale spreads by the sigma in the table; the operating point
needs care (below).

## Pump-3 trims candidate (benches/sizing/bias_trim.sp; bench bias_trim)

Current = G(code) x vt: resistor conductances (base 128 LSB always on, three thermometer segments of 64
LSB, binary 32 .. 1 LSB) switched to ground (TZ) or VDD (TS) by switches sized in proportion to their
weight, behind a source follower whose gate comes from a replica follower carrying Ip/16 into a
resistor (vt = 0.22 V at Ip = 19.44 uA). Monotonic at any offset: more conductance can only raise the
current, and the bits' ratios are the resistors'.

As drawn (bench bias_trim, make bias-trim-CORNER, commit b208b6c, 2026-12-21, schematic, reltol 1e-5 and
vntol 1e-9, one operating point a code from 255 down; LSB = Ip/512 of the master current, 37.97 nA, so
1.42 LSB is 0.5 % of Ip at the leg):

| corner | TZ code 0 / 128 / 255 uA | TZ steps LSB | TS code 0 / 128 / 255 uA | TS steps LSB | monotonic TZ, TS |
|---|---|---|---|---|---|
| ss | 4.499 / 7.900 / 10.818 | 0.567 .. 0.765 | 4.864 / 8.317 / 11.184 | 0.545 .. 0.796 | 1, 1 |
| tt | no operating point at code 192 (node ipz; the other codes ran) | | | | |
| ff | no operating point at code 65 (node ipz) | | | | |

At tt, before the ipz input became a 1 Mohm source and the tolerances were tightened, the same circuit
ran through: TZ 5.210 / 9.376 / 13.034 uA, steps 0.72 .. 0.93 LSB, TS 5.310 / 9.403 / 12.909 uA, 0.68 ..
0.92 LSB, both monotonic (a DC sweep at reltol 1e-5, not committed).

Under mismatch (bench bias_trim_mm at ss, commit 97d3188, 2026-12-21; stopped at seed 2): seed 0 as in
the table; seed 1 TZ monotonic, 0.53 .. 0.73 LSB, and TS smooth except one point, code 219, at 12.19 uA
between 10.86 and 10.91 uA (a single bit's change cannot do that: an operating point that stopped
elsewhere, the false points of doc/failures/bias-dac-sweep-speed.md at one code); seed 2 found no
operating point at one code (node ipz). The drawn trims at the same seeds, read at their masters over
the codes bench dac_mm visits: seed 0 TZ 0.29 .. 1.37 LSB, TS 0.19 .. 1.39 LSB; seed 1 TZ -63.9 ..
+23.1 LSB, TS -8.0 .. +73.1 LSB.

Open in the trims: tt and ff find no operating point at one code each ("trouble with node ipz", the input that stands for
the Ip DAC's Ip/2), so only ss ran through and the mismatch run (bench bias_trim_mm) was not run at
tt or ff; the follower's compression (steps 0.55 .. 0.80 LSB at ss, code 128 at 0.81 .. 0.86 of Ip/2
at ss) shrinks the range to -43 / +37 % (TZ) and -42 / +34 % (TS) of code 128 at ss against the plan's +-50 % (R5); an amplifier
in place of the follower would remove the compression. The fine trim was not redesigned in this pass.

## What the study does not change

spice/bias.sp is as main has it: the candidates were not put into the block, since the block benches
(dac, dac_mm, bias_start) at tt, ss and ff could not all run in this pass (bench dac's sweeps take
hours: doc/failures/bias-dac-sweep-speed.md) and every loop bench would change with the block.
Next: the Ip DAC candidate into spice/bias.sp with its EN path (og and the tree held off while EN is
low), its start-up checked by bench bias_start, then benches dac and dac_mm with the tolerances and
the per-code operating points of doc/failures/bias-dac-sweep-speed.md.
