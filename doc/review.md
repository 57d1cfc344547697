# ALPCAP review table

Every finding of the design reviews, with the test or run that covers it in this project, its latest
figure and the run that made it, and its state. R1..R9: the review of the plan; F1..F13: the review
of the first cut (transistors at tt, with short runs at ss and ff); C1..C6: the second review of the
plan (doc/design_review.rst has each case in full). "Schematic" means the transistor netlists of
spice/ in ngspice through `signoff sim` or `signoff run`; "model" means pllsim with parameters
measured at the corner. The whole sign-off run's figures are in doc/results.md (generated); where a
line below names that run, its figure is there. Rows not met stand in signoff/pending.

## Review of the plan (R1..R9)

| | finding | test or run that covers it | latest figure and run | state |
|---|---|---|---|---|
| R1 | Pump legs drift with VC; the tenfold lever removes the integral path | bench pump (benches/pump.sp): each leg and both differences over VC 0.2..VDD-0.2 V | tt: legs within 0.17 %, differences within 0.04 uA; ff: 0.21 %, 0.04 uA; ss at -40 C: 0.41 %, 0.07 uA; ss (125 C): Iup1 1.35 % low at VC = 0.465 V, d_up within 0.27 uA (schematic, `signoff sim ... pump`, 2026-12-20, doc/failures/cp-legs-flat-servo.md attempt 3) | met at tt, ff, ss -40 C; missed at the top of VC at ss 125 C after three attempts (pending) |
| R2 | A 14 % band can't hold a 10 % move | bench osc prints each band's span at every corner and temperature end; bench model's lock time of 10 % steps within one band from a searched lock | overlap of adjacent bands 23 % or more everywhere (schematic, bench osc, doc/vco-datasheet.md); same-band span from the measured bands 16.4 / 12.1 / 19.5 %, lock_time 1.056 / 0.584 / 0.924 us at tt / ss / ff (model on schematic block decks, h/lm cb31546 and 36f1a3b, 2026-12-20; the whole run's figures in doc/results.md) | met |
| R3 | Leakage into VC and VZ is amplified tenfold | bench lf (presets off, 125 C); bench pump's off leakage | filter switches 0.068 nA at most (bench lf); pumps' off leakage 2.9 nA at ss, 125 C, VC = 0.55 V on the first cut; the rebuilt pumps' leakage at the lowest Ip is for the spe bench (next stage) | partly covered (spe: next stage) |
| R4 | Open-loop trims null DC current, not charge | the fine trim into VZ from EARLY in lock (rtl/finetrim.sv); logic bench case "drifting offset (R4)" | logic bench: the fine trim follows 0 -> 15 nA into VZ over 40 us (model, `pllsim logic`, case passes) | covered in the model; spe (next stage) |
| R5 | Trim DACs can't reach the mismatch | bench dac (both 8-bit trims, Ip DAC); spe per seed (next stage) | TS, TZ monotonic at tt, range 0.5..1.5 x 0.9 Ip, steps 0.11..0.38 % of Ip (schematic, bench dac, tt, doc/failures/bias-dacs-first-run.md attempt 3); ss sweep stopped at code 225 | partly covered: seeds are the spe bench's (next stage) |
| R6 | Acquisition phase margin at the fast corner | bench model at tt, ss, ff: pm_acq | 59.1 / 63.0 / 52.6 deg at tt / ss / ff (model, h/lm runs as R2); doc/results.md | met |
| R7 | The switch to lock mode can leave work for the integral path | bench model: lock time of a 10 % step; logic bench case "mode switch (R7)"; settle's tail after LOCK | logic bench: one switch, no toggling (model); worst lock time 1.056 us at tt, the switch inside it (model); settle judges the tail by the drift over the 32 cycles after LOCK carried over one tau (-27.5 ps/us and 22.6 ps at ss, +3.6 ps/us and 1.3 ps at ff, -12.4 ps/us and 7.1 ps at tt int; bench settle, h/settle4 f3793e5) | met |
| R8 | The whole-transistor runs may not fit CI | doc/ci-time.md (generated from the whole run's folders); doc/failures/loop-deck-speed.md, settle-cost.md, model-agree-cost.md, model-bench-cost.md | the clean-clone CI of bf8a9c7 with settle and agree in the run: 372 core-minutes, 118 wall minutes; lock_tt's deck then ran ngspice's default charge tolerance with breakpoint sources at the PFD's reset (run b2: 3428 s of ngspice time for 450 ns, against 6169 s), and settle and agree are back in the whole run; the own tests run beside it; the clean-clone CI of a4792c7: 3941 s, 304 core-minutes, lock_tt 61 minutes (doc/ci-time.md) | missed: over 200 core-minutes and 45 wall minutes (pending ci-wall-time); the whole deck's stops open |
| R9 | "Bandwidth" has two meanings | pllsim prints crossover and -3 dB bandwidth, both phase margins with the sampling delay; `pllsim loop FILE` for a loop written by hand; tests/model/test_loop.cpp on a known loop | in lock, crossover / -3 dB: 1.80 / 2.13, 2.04 / 2.35, 1.93 / 2.39 MHz at tt / ss / ff (model, h/lm runs as R2); the row is judged on both (1.77..2.48 MHz within 1.5..4) | met |

## Review of the first cut (F1..F13)

| | finding | test or run that covers it | latest figure and run | state |
|---|---|---|---|---|
| F1 | The oscillator can't reach 5.0 GHz at ss; 5.4:1 needed | bench osc at tt, ss, ff and -40/125 C (rows range_low, range_high, band_overlap) | lowest band <= 1.98 GHz, highest >= 6.92 GHz, overlap >= 23 % over all nine corner and temperature runs (schematic, bench osc, commit f03d533, doc/vco-datasheet.md); with the leaner divider three runs stopped at a 5 ps step in the CI check of 06c591f; at 4 ps all nine meet: <= 1.98 GHz, >= 6.94 GHz, >= 22.9 % (schematic, `signoff sim ... osc`, 2026-12-21, doc/failures/osc-step-lean-divider.md) | met (4 ps not yet in a whole run) |
| F2 | The loop runs at 1.8 times its planned gain; the gain is curved | bench osc prints KVCO's least and greatest over the usable VC of each band; filter rescaled (Rz 1.9 kohm, Cz 30 pF, Cp 0.79 pF); Ip DAC; model rows after the gain trim | KVCO within +-7.2 % over a band's usable VC at every corner (bench osc); after the gain trim (Ip 13 / 15 / 12) bw_lock 1.77..2.48 MHz and bw_acq at most 15.6 MHz at tt / ss / ff (model, h/lm runs as R2) | KVCO and loop rows met; Ip DAC steps up to 7.1 % (limit 5 %, pending) |
| F3 | The pumps' switching leaves a net current that swings with VC | bench charge (benches/charge.sp): net current at zero phase error, lock and acquisition | -25.0 nA at tt, -22.4 nA at ss (lock, VC = VZ = 0.35 V; schematic, bench charge, doc/failures/cp-net-charge-pump1.md attempt 3); ff not run | missed (+-5 nA) after three attempts; the fine trim into VZ takes it out in lock (pending) |
| F4 | Pulsed trims can't cancel a DC error; the preset made the integral path lopsided | fine trim F8..F0 into VZ (spice/bias.sp), stepped in lock from EARLY (rtl/finetrim.sv); lock_tt at the design's mid-codes | fine trim at ss: -170 .. +166 nA over 512 codes, largest step 1.85 nA (3.5 ps), one step of -0.36 nA (schematic, bench dac, attempt 3); lock_tt runs at TS = TZ = 0x80, fine 256 | built; fine trim not monotonic at ss (pending) |
| F5 | The window detector's narrow window shuts at ff | bench wdet at tt, ss, ff: both windows, both classes, EARLY's offset | narrow 19.0 (ff) / 21..25.1 (ss) / 15.0 ps; wide 160..190 ps; fractional 500..575 ps / 1600..1750 ps (schematic, bench wdet, 2026-12-20, doc/failures/wdet-narrow-window-ss.md) | met |
| F6 | The divider misdivides at ss when the range extension changes | bench div at tt, ss, ff up to the top band + 10 %, every extension transition | errors = 0 at 8, 6.6, 9.5 GHz and 2 GHz, and at ff 125 C (schematic, bench div, commits fefe683 and 628a972, doc/failures/div-lean-register.md) | met |
| F7 | The trims can't reach the mismatch | matched devices at higher density; trims switching replica and leg segments together (spice/bias.sp); spe with 8 seeds (next stage) | segmented trims built, range +-50 % of 0.9 Ip (bench dac); seeds not run | open: spe is the next stage |
| F8 | The pumps lose headroom at ss near the top of VC | bench pump at every corner over the usable VC | see R1: at ss 125 C Iup1 is 1.35 % low at VC = 0.465 V | partly met (pending with R1) |
| F9 | Pump 1's and pump 3's pulses are aligned only on the bench's equal loads | bench pfd (benches/pfd.sp) at tt, ss, ff on the real loads (cp1, cp2, cp3, bias, lf, wdet) with VC = VZ = VDD/2; benches/sizing/pfd_skew.sp at the usable VC ends | largest of the eight skews 0.113 / 0.174 / 0.089 ps, t_rst 15.9 / 20.1 / 12.9 ps at tt / ss / ff (schematic, bench pfd, commit 6267ef3, 2026-12-20); at VC = 0.2 V and VDD - 0.2 V at most 0.40 ps (pfd_skew, ss); doc/failures/pfd-pair-skew-real-loads.md | met |
| F10 | lock_tt can't fail "holds lock" and stops before settling | lock_tt judges holding by the measured REF-to-DIV phase error of the last 8 cycles (inside 20 ps, drift under 2 ps) with LOCK and ACQ, from the trims' codes (make lock-codes), a frequency offset and a phase error; settle (in the whole run; make settle-CORNER) at every corner, the fractional case at tt; cycles at every corner | settle: tt int lock_flag 1, 12.5 ppm (8.1 ps held of 30); tt frac 1, 40.2 ppm (206.7 ps held of 500, most of it the MASH's excursion in the drift fit); ss int 1, 28.2 ppm (28.1 ps held of 30); ff int 1, 3.6 ppm (2.8 ps held; the fine code from the charge deck at the loop deck's solver settings: doc/failures/settle-ff-fine-code.md) (phase model for oscillator and divider, the rest schematic, `signoff sim ... settle`, h/settle4 f3793e5, 2026-12-21); cycles count_error 0, correction_sign 1 at tt, ss, ff (schematic, h/loop2 eff9d6d); lock_tt: doc/results.md | settle met at tt, ss, ff (ss with 1.9 ps to spare), over its cost share (pending: settle-cost); cycles met (0 and 1 at tt, ss, ff in the CI check of 06c591f); lock_tt: the whole deck stops with "timestep too small" in most settings tried (doc/failures/loop-deck-speed.md) and the CI check's lock_tt (commit 06c591f) stopped at 144 ns; with chgtol 1e-16 and default reltol (run lt8z2, `signoff sim ... lock_tt --corner tt`, 2026-12-21, schematic) lock_flag 1, 39.6 ppm, ACQ off 332.4 ns, LOCK 396.4 ns, last 8 phase errors 6.6 ps with 0.92 ps drift; that setting is on main, not yet in a whole run |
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
