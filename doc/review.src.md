# ALPCAP review table

Every finding of the design reviews, with the test or run that covers it in this project, its latest
figure and the run that made it, and its state. R1..R9: the review of the plan; F1..F13: the review
of the first cut (transistors at tt, with short runs at ss and ff); C1..C6: the second review of the
plan (doc/design_review.rst has each case in full); G1..G14: the review of the corners stage.
"Schematic" means the transistor netlists of spice/ in ngspice through `signoff sim` or `signoff
run`; "model" means pllsim with parameters measured at the corner.

This file is generated (tools/review.py, `make records`) from doc/review.src.md: every figure that
{{RUN}} made is filled in from that run's spec/values.csv (through doc/results.md) and named with it;
the other figures are written with the run that made them (bench, corner, commit, date). Rows not met
stand in signoff/pending.

## Review of the plan (R1..R9)

| | finding | test or run that covers it | latest figure and run | state |
|---|---|---|---|---|
| R1 | Pump legs drift with VC; the tenfold lever removes the integral path | bench pump (benches/pump.sp): each leg and both differences over VC 0.2..VDD-0.2 V | tt: legs within 0.17 %, differences within 0.04 uA; ff: 0.21 %, 0.04 uA; ss at -40 C: 0.41 %, 0.07 uA; ss (125 C): Iup1 1.35 % low at VC = 0.465 V, d_up within 0.27 uA (schematic, `signoff sim ... pump`, 2026-12-20, doc/failures/cp-legs-flat-servo.md attempt 3) | met at tt, ff, ss -40 C; missed at the top of VC at ss 125 C after three attempts (pending) |
| R2 | A 14 % band can't hold a 10 % move | bench osc prints each band's span at every corner and temperature end; bench model's lock time of 10 % steps within one band from a searched lock | overlap of adjacent bands 23 % or more everywhere (schematic, bench osc, doc/vco-datasheet.md); same-band span from the measured bands 16.4 / 12.1 / 19.5 % (bench model, commits cb31546 and 36f1a3b, 2026-12-20); lock_time {{lock_time@tt}} / {{lock_time@ss}} / {{lock_time@ff}} at tt / ss / ff (model on schematic block decks, {{RUN}}); G7: no fractional step near N = 10 is tried yet | met |
| R3 | Leakage into VC and VZ is amplified tenfold | bench lf (presets off, 125 C); bench pump's off leakage | filter switches 0.068 nA at most (bench lf); pumps' off leakage 2.9 nA at ss, 125 C, VC = 0.55 V on the first cut; the rebuilt pumps' leakage at the lowest Ip is for the spe bench (next stage) | partly covered (spe: next stage) |
| R4 | Open-loop trims null DC current, not charge | the fine trim into VZ from EARLY in lock (rtl/finetrim.sv); logic bench case "drifting offset (R4)" | logic bench: the fine trim follows 0 -> 15 nA into VZ over 40 us (model, `pllsim logic`, case passes) | covered in the model; spe (next stage) |
| R5 | Trim DACs can't reach the mismatch | bench dac (both 8-bit trims, Ip DAC); spe per seed (next stage) | TS, TZ monotonic at tt, range 0.5..1.5 x 0.9 Ip, steps 0.11..0.38 % of Ip (schematic, bench dac, tt, doc/failures/bias-dacs-first-run.md attempt 3); ss sweep stopped at code 225 | partly covered: seeds are the spe bench's (next stage) |
| R6 | Acquisition phase margin at the fast corner | bench model at tt, ss, ff: pm_acq | least {{pm_acq@tt|min}} / {{pm_acq@ss|min}} / {{pm_acq@ff|min}} at tt / ss / ff (model, {{RUN}}) | met |
| R7 | The switch to lock mode can leave work for the integral path | bench model: lock time of a 10 % step; logic bench case "mode switch (R7)"; settle's tail after LOCK | logic bench: one switch, no toggling (model); worst lock time {{lock_time|max}} over tt, ss, ff, the switch inside it (model, {{RUN}}); settle judges the tail by the drift over the 32 cycles after LOCK carried over one tau (-27.5 ps/us and 22.6 ps at ss, +3.6 ps/us and 1.3 ps at ff, -12.4 ps/us and 7.1 ps at tt int; bench settle, commit f3793e5, 2026-12-21) | met |
| R8 | The whole-transistor runs may not fit CI | doc/ci-time.md (generated from the whole run's folders: wall, and CPU where a bench records it; G14); doc/failures/loop-deck-speed.md, settle-cost.md, model-agree-cost.md, model-bench-cost.md, ci-time-cpu.md | the clean-clone CI of 338c03d (2026-12-21): 1774 s (29.6 wall minutes) on 8 cores, 151 CPU minutes (user + sys of the whole sign-off run), 159 minutes summed over the folders' wall times, lock_tt the longest bench at 27 minutes (doc/ci-time.md); the CI of a4792c7 had taken 3941 s and 251 CPU minutes | held in that run for the 30-minute aim, 45 wall minutes and 200 CPU minutes; missed for the 140 CPU minutes of this stage's benches, and the next stages' benches are not in the run yet (pending ci-wall-time) |
| R9 | "Bandwidth" has two meanings | pllsim prints crossover and -3 dB bandwidth, both phase margins with the sampling delay; `pllsim loop FILE` for a loop written as text; tests/model/test_loop.cpp on a known loop | bw_lock over both definitions and every step: {{bw_lock@tt|min}}..{{bw_lock@tt|max}}, {{bw_lock@ss|min}}..{{bw_lock@ss|max}}, {{bw_lock@ff|min}}..{{bw_lock@ff|max}} at tt / ss / ff (model, {{RUN}}); the row is judged on both, within 1.5..4 MHz; G8: read only where the gain trim was made | met at the trim's N and VC; G8 open |

## Review of the first cut (F1..F13)

| | finding | test or run that covers it | latest figure and run | state |
|---|---|---|---|---|
| F1 | The oscillator can't reach 5.0 GHz at ss; 5.4:1 needed | bench osc at tt, ss, ff and -40/125 C (rows range_low, range_high, band_overlap) | lowest band at most {{range_low|max}}, highest at least {{range_high|min}}, overlap at least {{band_overlap|min}} over all nine corner and temperature runs (schematic, {{RUN}}); doc/vco-datasheet.md from `make osc-datasheet` (its run and commit in its header) | met |
| F2 | The loop runs at 1.8 times its planned gain; the gain is curved | bench osc prints KVCO's least and greatest over the usable VC of each band; filter rescaled (Rz 1.9 kohm, Cz 30 pF, Cp 0.79 pF); Ip DAC; model rows after the gain trim | KVCO within +-7.2 % over a band's usable VC at every corner (bench osc, doc/vco-datasheet.md); after the gain trim (Ip 13 / 15 / 12, bench model merged at cced2ea, 2026-12-20) bw_lock {{bw_lock|min}}..{{bw_lock|max}} and bw_acq at most {{bw_acq|max}} at tt / ss / ff (model, {{RUN}}) | KVCO and loop rows met; Ip DAC steps up to 7.1 % (limit 5 %, pending) |
| F3 | The pumps' switching leaves a net current that swings with VC | bench charge (benches/charge.sp): net current at zero phase error, lock and acquisition | -25.0 nA at tt, -22.4 nA at ss (lock, VC = VZ = 0.35 V; schematic, bench charge, doc/failures/cp-net-charge-pump1.md attempt 3); ff not run | missed (+-5 nA) after three attempts; the fine trim into VZ takes it out in lock (pending) |
| F4 | Pulsed trims can't cancel a DC error; the preset made the integral path lopsided | fine trim F8..F0 into VZ (spice/bias.sp), stepped in lock from EARLY (rtl/finetrim.sv); lock_tt at the design's mid-codes | fine trim at ss: -170 .. +166 nA over 512 codes, largest step 1.85 nA (3.5 ps), one step of -0.36 nA (schematic, bench dac, attempt 3); lock_tt runs at TS = TZ = 0x80, fine 256 | built; fine trim not monotonic at ss (pending) |
| F5 | The window detector's narrow window shuts at ff | bench wdet at tt, ss, ff: both windows, both classes, EARLY's offset | narrow 19.0 (ff) / 21..25.1 (ss) / 15.0 ps; wide 160..190 ps; fractional 500..575 ps / 1600..1750 ps (schematic, bench wdet, 2026-12-20, doc/failures/wdet-narrow-window-ss.md) | met |
| F6 | The divider misdivides at ss when the range extension changes | bench div at tt, ss, ff up to the top band + 10 %, every extension transition | errors = 0 at 8, 6.6, 9.5 GHz and 2 GHz, and at ff 125 C (schematic, bench div, commits fefe683 and 628a972, doc/failures/div-lean-register.md) | met |
| F7 | The trims can't reach the mismatch | matched devices at higher density; trims switching replica and leg segments together (spice/bias.sp); spe with 8 seeds (next stage) | segmented trims built, range +-50 % of 0.9 Ip (bench dac); seeds not run | open: spe is the next stage |
| F8 | The pumps lose headroom at ss near the top of VC | bench pump at every corner over the usable VC | see R1: at ss 125 C Iup1 is 1.35 % low at VC = 0.465 V | partly met (pending with R1) |
| F9 | Pump 1's and pump 3's pulses are aligned only on the bench's equal loads | bench pfd (benches/pfd.sp) at tt, ss, ff on the real loads (cp1, cp2, cp3, bias, lf, wdet) with VC = VZ = VDD/2; benches/sizing/pfd_skew.sp at the usable VC ends | largest of the eight skews 0.113 / 0.174 / 0.089 ps, t_rst 15.9 / 20.1 / 12.9 ps at tt / ss / ff (schematic, bench pfd, commit 6267ef3, 2026-12-20); at VC = 0.2 V and VDD - 0.2 V at most 0.40 ps (pfd_skew, ss); doc/failures/pfd-pair-skew-real-loads.md | met |
| F10 | lock_tt can't fail "holds lock" and stops before settling | lock_tt judges holding by the measured REF-to-DIV phase error of the last 8 cycles (inside 20 ps, drift under 2 ps) with LOCK and ACQ, from the trims' codes (make lock-codes), a frequency offset and a phase error; settle (in the whole run; make settle-CORNER) at every corner, the fractional case at tt; cycles at every corner | lock_tt: lock_tt_flag {{lock_tt_flag@tt}}, {{lock_tt_ppm@tt}} (schematic, {{RUN}}: the default chgtol with two breakpoint sources at the PFD's reset, doc/failures/loop-deck-speed.md); settle: lock_flag {{settle_flag@tt}} / {{settle_flag@ss}} / {{settle_flag@ff}} at tt / ss / ff, frequency error {{settle_ppm@tt#1}} (tt int), {{settle_ppm@tt#2}} (tt frac), {{settle_ppm@ss}} (ss), {{settle_ppm@ff}} (ff) (phase model for oscillator and divider, the rest schematic, {{RUN}}); held phase 8.1 ps of 30 (tt int), 206.7 of 500 (tt frac), 28.1 of 30 (ss), 2.8 (ff) (bench settle, commit f3793e5, 2026-12-21); cycles: count_error {{cycles_count@tt}} / {{cycles_count@ss}} / {{cycles_count@ff}}, correction_sign {{cycles_sign@tt}} / {{cycles_sign@ss}} / {{cycles_sign@ff}} (schematic, {{RUN}}) | met at every corner; G10 (lock_tt's hold judged against a drift limit that passes a drifting lock, and its codes) and G12 (settle's margins inside their uncertainty) open |
| F11 | LOCK can rise while loss of lock is blind; lock mode can stall | logic bench cases "F11 (a)" and "F11 (b)" | both pass (model, `pllsim logic`) | met |
| F12 | The ring's 0.22 mW can't meet the jitter row | ring scaled: 1.62 mW at 4 GHz, tt (bench osc); jitter estimate (next stage) | 1.62 mW at 4 GHz, tt (schematic, bench osc) | power moved; jitter row: next stage |
| F13 | A start-up resistor sits in the ring | no start-up resistor (spice/vco.sp); bench osc prints start-up from a supply ramp at both VC ends | start-up at most 3.89 ns over every corner, temperature end and VC end (schematic, bench osc, doc/vco-datasheet.md) | met |

## Second review of the plan (C1..C6)

| | finding | test or run that covers it | latest figure and run | state |
|---|---|---|---|---|
| C1 | Warming after the start-up trim can reverse the integral path | pump 3's codes retrimmed in lock by probes of the fine code (rtl/retrim.sv); logic bench case "warming after the trim (C1)"; spe from -40 to 125 C (next stage) | logic bench: LOCK held through a +10 % drift of pump 3's legs, differences at the end 0.093 and 0.098 of pump 1's current (0.05..0.15) (model, `build/model/pllsim logic tests/cases/params_plan.txt`, commit after cced2ea, 2026-12-20; failures 0 of 14 cases) | met in the model; spe: next stage |
| C2 | In fractional mode the wide window can reach a whole reference period | fractional class (W0 = 1) in wdet; LOCK also drops on a wrong DIV count (rtl/lockdet.sv) | fractional wide window 1600..1750 ps (schematic, bench wdet); logic bench cases pass | met |
| C3 | The gain trim can't measure the kick with one preset switch | separate PREC and PREZ (spice/lf.sp); gain measured with VZ held and VC free (rtl/trim.sv, base count after 1024 cycles: doc/failures/rtl-gain-base-settle.md) | logic bench case "trim" passes (model); bench model's gain trim picks Ip 13 / 15 / 12 at tt / ss / ff; the kick reads high by VZ's 6.5 mV offset (about 3 codes low at tt; open) | met; VZ offset open |
| C4 | The fine trim can cancel leakage by removing the integral path for DN errors | rtl/retrim.sv keeps Idn1 - Iup3 within 0.05..0.15 Ip; logic bench cases C1 and R4; spe (next stage) | see C1: both differences end within 0.05..0.15 (model) | met in the model; spe: next stage |
| C5 | A frequency change within the band doesn't clear LOCK | rtl/seq.sv: a new N clears LOCK and the counts, turns ACQ on, cancels the hold-off; logic bench case "frequency change in the band (C5)" | passes (model) | met |
| C6 | After fractional to integer N the MASH keeps moving the divider | logic bench case "fractional to integer (C6)" | 0 of 728 counts after the change are not 16 (model) | met |

## Review of the corners stage (G1..G14)

The failing cases and fixes are in the review itself (the project's shared design review, "Review of
the corners stage"); each repair lands with its test or run, and this table is regenerated after
merging. Where no repair has landed yet, the latest figure is the review's own (its run named there).

| | finding | test or run that covers it | latest figure and run | state |
|---|---|---|---|---|
| G1 | The oscillator is current-starved through a mirror, and its tuning path alone is over the jitter budget | bench vco_noise (benches/vco_noise.sp, make vco-noise-tt, vco-noise-ss): .noise of the tuning path at bench osc's 4 GHz point, VC-referred density, L(1 MHz), jitter 10 kHz..125 MHz through the locked loop's high-pass at 1.5 and 2.5 MHz (benches/vco_noise_jitter.py, tests/model/test_vco_noise.py); the candidate ring tuned through a resistor, benches/sizing/vco_vcr.sp, with benches osc_vcr and vco_noise_vcr (doc/vco-vcr.md) | product ring (spice/vco.sp): tt 25 C 28.8 nV/rtHz at 1 MHz, L(1 MHz) -78.6 dBc/Hz, 5.89 / 8.91 ps at 2.5 / 1.5 MHz; ss 125 C 39.8 nV/rtHz, -77.8 dBc/Hz, 6.39 / 9.50 ps (schematic, bench vco_noise, commit 2e101b9, 2026-12-21); ss -40 C 7.08 / 10.76 ps, ff -40 C 5.45 / 8.36 ps (commit 73deeb6); candidate: 0.56 to 1.25 ps at tt and ss, both temperature ends (bench vco_noise_vcr, commits f534401, 73deeb6); its osc runs meet range, overlap, span and power at eight of nine corner-temperature points, ff -40 C stops, KVCO over the 4 GHz band's quarters +-25 to 29 % at -40 C (doc/vco-vcr.md); every flicker figure from BSIM-CMG's defaults (the kit's cards set none); second pass: the ring built as spice/vco.sp with kit resistors as its fixed segments (commits 135814d .. bc16678): bench osc met at all nine points (range_low at most 1.965 GHz, range_high at least 5.867 GHz, overlap at least 28.4 %, 2.02 mW at tt; commit 99ac52c), its tuning path 0.58 / 0.64 / 0.70 / 0.68 ps at a 1.5 MHz crossover at tt 25 C, ss 125 C, ss -40 C, ff -40 C (bench vco_noise, commits 99ac52c, 08cc065), KVCO over the 4 GHz band's quarters +-22 to 33 % at -40 C; in the loop (commits 9e232be .. 0d11948) the clean-clone CI of 0d11948 met every row but settle at tt and agree at ff (doc/failures/loop-vcr-integration.md) | open: the ring tuned through a resistor is built and meets the jitter aim, but is not the product until settle tt and agree ff run with it (pending vco-tuning-noise, vco-kvco-spread) |
| G2 | The divider is never run at the top of the range it can be asked to divide | bench div_fmax (benches/div_fmax.sp): the input swept on a 5 % grid from 6 GHz to the first misdivision through every extension transition, the ring's output stage as drive, tt / ss / ff at -40 and 125 C and tt 25 C; bench div_ring_top: f(coarse 3, band 31, VC = vdd), the highest the loop can reach (make div-fmax-all, doc/div-fmax.md) | no misdivision up to 23.5 GHz at any point; the loop's highest 17.04 GHz (ff -40 C): ratio at least 1.38 against 1.1; at ss 125 C f_max 25.9 GHz, first miss at 27.2 GHz (schematic, commits 7239119, 2aaeaa3, 20cc013, 2026-12-21) | met |
| G3 | The pumps' net current at zero phase error is unmeasured at ff and off the one VC point | bench charge at tt, ss, ff over VC 0.2 V, 0.35 V and the usable top, each leg alone and together, settled; the fine trim's two rates (rtl/finetrim.sv: 32-cycle blocks after each load, doubled at each reversal up to 512) with the logic bench's case "fine trim" and make settle-fine-tt | bench charge (benches/charge.sp, settled from a supply ramp, four 20 ns windows in lock and four in acquisition, each leg's net; doc/pumps-charge.md, generated): lock net before the fine trim tt +10.3 nA at 0.2 V, +1.3 nA mean at 0.35 V with windows from -15.7 to +15.4 nA, -3.05 nA at the top; ss -15.1 nA at 0.35 V, -16.1 nA at the top; ff +0.42 nA mean at 0.35 V with windows from -8.2 to +6.6 nA (schematic, commits 13458c2, c8102b8, 430d43f, 5e94024, d4d89ac, 2026-12-21); ss 0.2 V and ff 0.2 V and top not run; the pump legs' servos swing 63 to 74 mV at rest at ff and 22 mV (3.51 GHz) at tt, 0.35 V (doc/failures/cp3-servo-oscillation.md); fine trim in the model: from 256 to within one code of 272 in 6.66 us after LOCK, first step 34 cycles after LOCK (bench logic, tt, commit b66cad8, 2026-12-21, model); the transistor run (make settle-fine-tt, 3 to 6.5 core-hours) not made; second pass: a Miller compensation of the servos (commit e24c337) makes all four stable at tt, ss, ff and three VC points (bench cp_servo: at rest within 0.01 mV, a kick's swing back at most 17.2 %) and the charge windows agree within 0.29 nA (net +10.29 / -0.59 / -3.30 nA at tt, +0.64 / -15.23 / -16.30 at ss, +20.12 / +2.89 / +9.38 at ff, 0.2 V / 0.35 V / top; bench charge, commit e24c337), but stops the model bench's detector deck, so it is not in the product (doc/failures/cp-servo-comp-loop-decks.md) | open: not within +-5 nA (pending pump-net-charge, pump-servo-oscillation); the fine trim's transistor run pending (fine-trim-transistor-run) |
| G4 | Pulse alignment is judged at the gates, not on the currents | each leg's charge per pulse on the real loads at every corner (equivalent width within 0.5 ps) | bench charge: each leg's channel charge per cycle over its current, pump 1 against pump 3 (the method checked: pump 1's net from channel charge 3.96 nA against its meter's 3.97 nA at tt, 0.2 V): UP / DN +2.09 / -1.29 ps at ss 0.35 V, +2.62 / -1.25 ps at ss top, -1.48 / +0.94 ps at tt 0.2 V, +0.95 / -0.18 ps at tt top (schematic, same runs, 2026-12-21); with the compensation of e24c337: met at 3 of 9 points (tt 0.35 V, ss 0.2 V, ff 0.35 V), worst +2.64 / -1.26 ps at ss top (bench charge); n+p switch pairs tried and withdrawn (-9.8 / +9.8 ps at ss) | open: over 0.5 ps (pending pump-pulse-alignment) |
| G5 | The bias DACs run their unit devices in weak inversion | bench dac with 8 mismatch seeds (delvtrand 15 mV, DC) at tt, ss, ff: monotonic at every seed, Ip steps <= 5 %, pump-3 trims over +-3 sigma in steps <= 0.5 % of Ip | bench dac_mm (benches/dac_mm.py: delvtrand sigma 15 mV on the bias block's 163 instances and the pump copies measured through, seeds 1..8, seed 0 the drawn design and equal to bench dac): at tt the Ip DAC not monotonic at 6 of 8 seeds (steps -16.9 to +36.8 %), both trims not monotonic at all 8 seeds, their range 0.37 (TZ) and 0.33 (TS) of 3 sigma; at ss 5 of 8 seeds (-9.8 to +30.6 %), 0.42 and 0.32; the drawn design's Ip steps 3.77 to 6.80 % at tt (schematic, commits 13458c2 and d4d89ac, 2026-12-21); ff not run; a resistor-string Ip DAC candidate (benches/sizing/bias_ipdac.sp) monotonic at every seed with steps 4.11 to 4.48 % at tt, 3.13 to 4.61 % at ss, 4.30 to 4.50 % at ff (bench bias_ipdac_mm, commit b208b6c, 2026-12-21) and candidate trims monotonic at ss (bench bias_trim), neither in the block yet | open (pending bias-dac-mismatch, bias-ip-dac-steps, bias-fine-trim) |
| G6 | An out-of-range N reaches the divider's modulus pins | rtl/seq.sv checks a target where START or CHG takes it (NINT 10..20, 20 only with NFRAC = 0), keeps the last valid N and says why (N_ERR); tests/rtl/tb_nrange.sv (NINT 0, 5, 9, 21, 31 and 20 with NFRAC at START, through the warm start and in lock, M within 7..24 at every DIV edge against a reference MASH); the logic bench's case "out-of-range N" and M counted at every DIV edge of every case (no clamp in either plant); planted bug seq_take_any | tb_nrange 37 of 37 checks, no M outside 7..24 (make rtl-test, commit 5c856c5, 2026-12-21); logic_failures {{logic_failures@tt}} of {{logic_cases@tt}} cases (model, {{RUN}}) | met |
| G7 | The lock time is met only because no fractional step near N = 10 is tried | bench model: 32 steps, 10 % within a band near N = 10, 16, 20, integer and fractional, up and down, to the same-band span's edges, the worst is the row; the fractional class counts a cycle by the MASH's predicted offset (rtl/lockdet.sv, lockdet_phase); the fractional windows from the bench's own detector deck; the frequency error a Hann-weighted mean over 129 cycles; +-300 ps static offset cases; tests/rtl/tb_lockdet.sv, tests/model/test_locktimer.cpp | lock_time at most {{lock_time|max}} (model, {{RUN}}); 11.4 -> 10.26: 0.396 / 0.424 / 0.904 us at tt / ss / ff (the review: 3.84 us at tt, no settling at ff); LOCK never rose on +-300 ps at any corner (model, bench model, tt commit 8576904, ss and ff 8173f77, 2026-12-21); the residue at the ACQ switch 30 to 230 ppm on fractional steps (R7 asks under 30) | met; the fractional residue open (pending model-frac-residue) |
| G8 | The locked bandwidth is read only where the gain trim was made | rtl/trim.sv's gainhold steps the Ip code by round(ln(N/N_cal)/ln 1.041) on a change of N within the band; bench model reads bw_lock, pm_lock, pm_acq, bw_acq at every step's end and at both span edges, worst taken | bw_lock {{bw_lock|min}}..{{bw_lock|max}}, pm_lock at least {{pm_lock|min}}, pm_acq at least {{pm_acq|min}}, bw_acq at most {{bw_acq|max}} (model, {{RUN}}); without the stepping the tt crossover at the span's edge is 1.446 MHz (model, a copy of the logic, 2026-12-21); on the ring tuned through a resistor the span edges fell to 0.774 MHz at tt; a gain hold that also follows the ring's gain along the band (a table from tools/kvco_shape.py, commit 3f4f87d) with the trim's target at 15.7 MHz gave bw_lock at least 1.811 / 2.081 / 1.952 MHz at tt / ss / ff (bench model, 2026-12-21), not in the product yet | met |
| G9 | The logic bench's band-search and trim checks can't fail | the logic bench on a typed loop (tests/cases/loop_typed.txt: right codes coarse 2, band 26, Ip 24, TZ 80, TS 59, far from reset), each bring-up checked against the exact codes of the logic's rules (model/logicbench.cpp expected_codes); planted bugs band_ignores and trim_keeps_nothing (tests/rtl/planted_pllsim.sh); the Ip case's formula mended (HOLD offset and pump 3's residue) | logic_failures {{logic_failures@tt}} of {{logic_cases@tt}} cases (model, {{RUN}}); planted 2 of 2 caught, tb_alpcap_logic's Ip case 23 against 23 (make rtl-test, commit 5c856c5, 2026-12-21) | met |
| G10 | lock_tt can't tell a held lock from one drifting out, and its codes are stale | benches/lock_codes.inc from make lock-codes, compared by the model bench at tt (lock_codes_differ: band, coarse, Ip, TS, TZ exactly, fine within 2 codes, VC and VZ within 2 mV); the hold by settle's rule (mean plus slope times tau over the cycles after LOCK) inside lock_flag; benches/lock_cosim.sv flags any code the logic moves, and the deck compares the pins at the end | lock_tt_flag {{lock_tt_flag@tt}}, {{lock_tt_ppm@tt}} ppm (schematic, {{RUN}}); runs A and B (commits 979b481 and 89199ba, 2026-12-21): band 22, Ip 12, TS 130, TZ 129, fine 263, held 7.27 ps against 20 (the old codes: 32 ps), pins_differ 0, 2.08 ppm, LOCK 388.4 ns | met |
| G11 | The agreement figure can't fail a gain error and never looks at lock mode | bench agree judges 2 zeta wn of second-order fits to both phase-step responses, (max(r, 1/r) - 1) x 100 within 20 %; a second whole deck with the ACQ pin low compares lock mode (printed); tests/model/test_measure.py: the model against itself with its pumps x1.1, x1/1.1 pass (11.6, 11.4 %), x1.3, x1/1.3 fail (35.7, 34.2 %), truncated or garbled input fails | agreement {{agreement@tt}} / {{agreement@ss}} / {{agreement@ff}} % at tt / ss / ff (schematic against model, {{RUN}}); lock mode 16.4 / 150.9 / 42.1 % (printed, the same run) | met in acquisition; lock mode open (pending agree-lock-mode) |
| G12 | settle's passes at ss and in the fractional case are inside their own uncertainty | settle.py judge_g12, printed beside lock_flag: the MASH's known offsets subtracted (fractional case), both lock-mode poles measured at the case's codes and fitted, held + 2 sigma (the fine code's and the fit's error) against 30 ps (honest_flag); tests/model/test_settle.py | held + 2 sigma: tt int 16.9 ps and ff int 27.3 ps inside, tt frac 62.9 ps (the fit's error about 28 ps) and ss int 59.1 ps (the fine code's error 19.1 ps) outside (schematic, the clean-clone CI of 338c03d, 2026-12-21); settle's codes still mid-codes | open: lock_flag keeps the old rule (pending settle-honest, settle-codes-untrimmed) |
| G13 | The records disagree with the runs, and some words break the house rules | tests/records/ (run by make test's own tests): test_words.py with its own pattern list and a planted case; test_generated.py (each generated file's stamp, sources unchanged since); the review table, README's results table and the failure index regenerated and compared (make records); make help against every target | this table's figures filled from {{RUN}}; the words test on 2026-12-21: 0 hits, 1 listed miss (benches/lock_codes.inc's generated header); doc/vco-datasheet.md (bench osc, nine runs, sources at commit afdd81b) and plots/tuning_*.png (bench osc_tuning, sources at commit 4bb635f; ff stopped at 376.7 ns, its plot partial: doc/failures/vco-tuning-ff-stop.md) regenerated from main's design on 2026-12-21; sizing tables regenerated (make sizing, every figure as before) | met where the tests run; every merge reruns them (a changed oscillator source needs make osc-datasheet tuning) |
| G14 | CI's cost is overstated in one way and understated in another | doc/ci-time.md (tools/ci_table.py, tests/records/test_ci_table.py on tests/cases/ci_run): wall, ngspice and CPU minutes (bench_cpu_s, and the whole run's `times` from make test), each bench's share of the 200 CPU-minute aim; bench cycles tried with KLU and, at ff, with the default chgtol and breakpoint sources (doc/failures/ci-time-cpu.md) | the clean-clone CI of 338c03d (2026-12-21): 151 CPU minutes, 29.6 wall minutes, 159 summed over the folders' wall times, lock_tt 27 minutes with KLU (KLU took lock_tt's CPU from 2077 to 1931 s with the same 94071 time points: runs A and B, commits 979b481 and 89199ba); bench cycles with KLU stopped at 32.44 ns at tt and ss (commit afdd81b), and at ff the default chgtol with two and four breakpoint sources stopped at 36.50 and 32.50 ns (commits d9f4b25, 227d895): neither kept (doc/failures/ci-time-cpu.md) | the cheap cut on lock_tt taken, those on cycles did not hold; CPU counted for the whole run and for cycles, not yet per bench for the others (pending ci-wall-time) |
