# vco (candidate tuned through a resistor): KVCO over the 4 GHz band's quarters at -40 C (open)

What failed: bench osc_vcr on benches/sizing/vco_vcr.sp (commit f534401, the circuit of 37d281e,
2026-12-21, `signoff sim signoff/alpcap.toml osc_vcr --corner tt,ss,ff --at temp=-40,25,125`),
schematic: over the 4 GHz band's usable VC (five points, four slopes: kvco_4g_min, kvco_4g_max) the
gain spreads +-25 to 29 % at -40 C and +-18 % at 25 C (target +-15 %), while by the osc bench's
halves of each band (kvco_dev_pct) it stays within 14.8 %. Figures: doc/vco-vcr.md.

Cause: the VC device Ntv (slvt) starts to conduct at its threshold, about 0.2 V, at the bottom of the
usable VC; below mid VC it is in weak or moderate inversion, so the lowest quarter of VC is the
flattest (tt -40 C: 5.1 GHz/V there against 8.5 in the middle). Cold raises the threshold and
steepens the device above it, so the spread grows at -40 C; the degeneration Ntd flattens only the
top of VC.

Tried:
- The degeneration as a resistor (its value does not follow temperature), a trial cut not committed,
  `signoff sim ... osc_vcr --corner tt --at temp=-40` and `--corner ss --at temp=125`, 2026-12-21:
  tt -40 C still +-25 %, ss 125 C +-12 %.
- Ntv at 20 nm (its threshold 20 to 30 mV lower, vgs_nslvt_l20_i1ua against _l40_), 100 fins a unit,
  degeneration 120 fins (commit 3d7b220, the nine osc_vcr runs of 2026-12-21): the worst spread fell to
  +-22 % (ss -40 C; tt -40 C +-18 %) but ss 125 C rose to +-16 %, and the tuning path's jitter at tt
  rose to 2.1 ps at a 1.5 MHz crossover (the 1L device's flicker; aim 1.5), so it was reverted
  (f534401). In that cut's noise run the off-looking lines of segment K0's devices (near zero while
  its nodes matched the base segment's in a fresh operating point) want a check of the operating
  point that .noise takes after the transients.

Fix (open): a gate offset for Ntv that tracks its threshold (so that its onset sits below VC = 0.2 V
at every temperature) without noise gain, or a usable VC that starts higher; either is to be rerun at
every corner with the noise bench.
