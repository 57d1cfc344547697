# vco (tuned through a resistor): KVCO over the 4 GHz band's quarters at -40 C (open)

What failed: bench osc_vcr on the candidate benches/sizing/vco_vcr.sp (commit f534401, 2026-12-21,
`signoff sim signoff/alpcap.toml osc_vcr --corner tt,ss,ff --at temp=-40,25,125`), schematic: over the
4 GHz band's usable VC (five points, four slopes: kvco_4g_min, kvco_4g_max) the gain spread +-25 to
29 % at -40 C and +-18 % at 25 C (target +-15 %), while by the osc bench's halves of each band
(kvco_dev_pct) it stayed within 14.8 %. The product ring made from it (spice/vco.sp, the nine osc
runs of doc/vco-datasheet.md) misses the same way, and more at ss -40 C, where its 4 GHz band sits in
coarse code 3 (the table of doc/vco-vcr.md has the figures of each corner).

Cause: the VC device Ntv (slvt) starts to conduct at its threshold, about 0.2 V, at the bottom of the
usable VC; below mid VC it is in weak or moderate inversion, so the lowest quarter of VC is the
flattest (ss -40 C, coarse 3, band 26 of the product ring at 4 ps, commit 135814d: 4.7 GHz/V there
against 8.3 to 9.3 above). Cold raises the threshold and steepens the device above it, so the spread
grows at -40 C; the degeneration Ntd flattens only the top of VC.

Tried:
- The degeneration as a resistor (its value does not follow temperature), a trial cut of the
  candidate, `signoff sim ... osc_vcr --corner tt --at temp=-40` and `--corner ss --at temp=125`,
  2026-12-21: tt -40 C still +-25 %, ss 125 C +-12 %.
- Ntv at 20 nm (its threshold 20 to 30 mV lower), 100 fins a unit, degeneration 120 fins (the
  candidate at commit 3d7b220): the worst spread fell to +-22 % (ss -40 C) but ss 125 C rose to +-16 %,
  and the tuning path's jitter at tt rose to 2.1 ps at a 1.5 MHz crossover (aim 1.5); reverted.
- On the product ring (commit 135814d's circuit), a PMOS from VDD to VS gated by VC (lvt, 40 nm): it
  pushes current into VS at the bottom of VC and turns off near vdd - |Vtp|, adding slope where Ntv
  has none, and cold (|Vtp| higher) it turns off sooner, as Ntv turns on later. Trial copies, bench
  osc_vcr, 2026-12-21, schematic:

| PMOS fins | ss -40 C, 4 GHz band (coarse 3, band 26): quarters (GHz/V) | +- | halves, bands in use | ff -40 C |
|---|---|---|---|---|
| none | 4.71, 8.25, 9.30, 8.37 | 33 % | 17.2 % | 5.37, 8.20, 8.40, 7.44 (coarse 1): +-22 % |
| 16 | 5.65, 8.88, 9.49, 8.55 | 25 % | 9.2 % | stopped (vco-ff-cold-stops.md) |
| 32 | 6.77, 9.45, 9.75, 8.60 | 18 % | 5.1 % | coarse 0, band 25: 12.2, 13.4, 10.9, 8.3: +-24 %, and the run stopped |

  One PMOS serves every coarse code, so its share of the gain is largest in code 0 (ff's 4 GHz
  band), where 32 fins over-steepen the bottom, and smallest in code 3 (ss's); both ff -40 C runs
  with it stopped at node vc. Not kept.
- The same PMOS into the segment's inner node (d0..d2) instead of VS, one a segment (12, 6, 14
  fins, source at VDD, K0, K1): ss -40 C 4.48, 8.54, 9.48, 8.58 GHz/V, the bottom flatter still (it
  lifts Ntv's source where Ntv is turning on). Not kept.
- One PMOS a segment into VS, sized with the segment (12, 6, 14 fins; the coarse segments' PMOS
  sourced from K0 and K1, so an off segment's is off), trial copies, bench osc at the 3 ps step,
  2026-12-21, schematic: tt 25 C (coarse 3, band 15: 32 fins on) 6.46, 7.90, 7.69, 6.46 GHz/V, +-10.0 %
  (from +-18 %), halves 0.5 %; ff -40 C (coarse 1, band 14: 18 fins on) 7.68, 9.93, 9.25, 7.63 GHz/V,
  +-13.1 % (from +-22 %), the run through; f_high unchanged (8.55 and 12.45 GHz), f_low 1.01 and 1.34
  GHz (from 1.11 and 1.55), vco power 2.04 and 1.76 mW; KVCO at 4 GHz 7.69 GHz/V at tt (from 6.75),
  9.93 at ff -40 C (from 8.42). At ss -40 C its code 3 carries the same 32 fins as the 32-fin single
  PMOS above (+-18 %). Not put in the product in this pass: ss -40 C still misses, the coarse
  segments' PMOS draw their current (not measured; largest at VC = 0.2 V) from the code lines K0 and
  K1, which want a switch a segment (a PMOS from VDD with its gate at the inverted K) instead, the
  other corners, the noise bench and the loop's rescale to the higher KVCO are not run.
- The same with each coarse segment's PMOS switched from VDD (a PMOS switch gated by the inverted K,
  6 and 12 fins, an inverter a bit) and 1.25 times the fins (15, 8, 18), trial copies, bench osc,
  2026-12-21, schematic: ss -40 C (coarse 3, band 26) 6.60, 9.47, 9.81, 8.62 GHz/V, +-19.6 %; ss 125 C
  5.24, 6.01, 5.84, 5.24 GHz/V, +-6.8 % (from +-10.5 %); f_high 6.51 and 5.85 GHz (unchanged), f_low
  0.585 and 0.793 GHz. The switches drop part of the PMOS's drive: cold ss wants more bottom slope
  than a PMOS of this reach gives without over-steepening ff (above).

Fix (open): a bottom-of-VC slope that scales with the coarse code: a PMOS a segment into VS, switched
with its segment from VDD, about 1.25 times the trial's fins for ss -40 C, rerun at every corner with
bench vco_noise (its flicker and the PMOS's noise join the tuning path); or a gate offset for Ntv that
tracks its threshold without noise gain,
or a usable VC that starts higher (then the pumps must hold their legs from there and the filter's
preset VMID sits inside it); each is to be rerun at every corner with the noise bench.
