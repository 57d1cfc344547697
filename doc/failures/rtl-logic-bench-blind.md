# rtl: the logic bench's band-search and trim checks could not fail (design review G9)

What failed: the bench `logic` ran on the plan's loop (tests/cases/params_plan.txt), which puts band
16 at 4.000 GHz at VMID and makes the reset codes the right ones (coarse 0, band 16, Ip 16, TS = TZ =
0x80). A copy of the logic whose band search always answers band 16 / coarse 0 and whose gain and
sink trims keep no bit passed all 14 cases. The only accuracy check of the gain trim in Icarus was a
listed miss (tests/rtl/misses.txt).

Cause: the checks judged the codes by tolerances around the plan's loop (the gain within 6 %, the
differences within 0.08..0.12, the band within one of the nearest), on a loop where doing nothing
lands inside them.

Fix:
- tests/cases/loop_typed.txt, a typed loop (not a measurement; its header gives every number's
  reason): coarse 2, band 26, Ip 24, TZ 80, TS 59 at N = 16 (coarse 3, band 6 at N = 16.5), fine
  null 272.5; every decision of the search and the trims sits near the middle between two codes.
  The bench `logic` runs on it (signoff/alpcap.toml).
- model/logicbench.cpp: expected_codes computes the codes from the loop's parameters by the logic's
  own rules (rtl/bandsearch.sv, rtl/trim.sv: each comparison of counts as one of frequencies or
  charges, with the detector's t_rst pulses on the ramps' other side and the leakage); every
  bring-up (N = 16, N = 16.5, through the holding impedance) checks the five codes exactly.
- Planted bugs on copies (tests/rtl/planted/band_ignores.patch, trim_keeps_nothing.patch), built
  into their own pllsim and run on the typed loop's bring-up cases by tests/rtl/planted_pllsim.sh
  (from tests/rtl/run.sh, so from make test's own tests): each must fail the exact codes check.
- The listed miss's formula (tb_alpcap_logic, "Ip code within a step of the gain target") now carries
  its plant's HOLD offset in BASE and pump 3's null residue in the kick
  (doc/failures/rtl-gain-base-settle.md).

Met on the way (each found by the first runs of the typed loop, pllsim logic bench, 2026-12-21):
1. TS came out 80 where the rules said 79. The first typed loop had pump 3's legs at 13.5 and
   24 uA: a code was about 2.8 counts of the sink comparison and 5 of the source one, while a count
   carries up to one count of phase error (two for a comparison of two counts, four for CC against
   2 CH - CA); a decision 2.5 counts from its boundary could turn. Fix: legs of 23.99 and 27.93 uA
   (5 to 6 counts a code) and every boundary re-centred: 2.4 / 2.6 counts (sink) and 3.1 / 2.9
   counts (source) either side. The gain decision has about 1.7 counts either side (a 4.5 % step is
   3.4 counts of the kick at CNT_WIN = 2048); it is exact in this deterministic run, not by bound.
2. pllsim adds, at every detector reset, the net charge a cycle at zero phase error that the
   parameters name less what its own tables give at the nominal codes (model/engine.cpp). A typed
   loop with unequal pump 3 legs and no q_lock line had that residue standing against its tables
   (tens of nA into VZ). Fix: the typed loop names q_lock_vz_c and q_acq_vz_c equal to its tables'
   own net charge (pump 3's t_rst pulses and the leakage), so pllsim adds none.
3. The drifting-offset case walked the fine code the wrong way (273 -> 371) and the warming case
   left both differences near 0.01 Ip: the retrim's probe sizes (bench_inputs, model/bench.cpp)
   are set for Ip code 16, because on silicon the fine LSB follows the Ip code; pllsim's fine step
   is a fixed current, so at Ip code 24 the probes were 0.049 and 0.091 Ip, not 0.07 and 0.13.
   Fix (model/logicbench.cpp, its Rig): the probes are set for the Ip code that the loop's rules
   give. Items 2 and 3 were changed in one step, and with both every case passed.

Result: bench `logic` (`signoff sim signoff/alpcap.toml logic --corner tt`, commit b66cad8,
2026-12-21; model): 16 cases, failures = 0, codes at N = 16 coarse 2, band 26, Ip 24, TZ 80, TS 59
as the rules give. tests/rtl/planted_pllsim.sh on the same commit: band_ignores caught (10 failing
checks: coarse 0 band 16 against the rules' 2 and 26, and what follows from a band at 2.4 GHz),
trim_keeps_nothing caught (5: Ip 16, TZ = TS = 128 against 24, 80, 59; Iup1 - Isink3 = -0.20 Iup1).
