# ALPCAP review table

The faults found in the design review of the plan (R1..R9), each with the test or run that covers it
in this project, its latest figure and the run that made it, or 'open' with the stage that will
cover it. Figures say whether they come from transistors (schematic), or from the model.
Second-review cases (C1..C6) follow the first table.

| | finding | test or run that covers it | latest figure and run | state |
|---|---|---|---|---|
| R1 | Pump legs drift with VC; the tenfold lever removes the integral path | benches/pump_tt.sp: each leg and both differences over VC 0.15..0.55 V, typical corner | Iup1 - Idn3 = 2.10 / 2.21 / 2.04 uA and Idn1 - Iup3 = 2.16 / 2.24 / 2.23 uA at VC = 0.15 / 0.35 / 0.55 V (spreads 0.19 and 0.09 uA, within +-0.2); single legs move 0.9 to 1.8 uA (5 to 9 %, not within +-1 %); transistors, tt, pump_tt run by tools/spicerun | partly covered: typical corner only; every corner, and spe at both VC ends, are open (stage 2) |
| R2 | A 14 % band can't hold a 10 % move | benches/osc_tt.sp prints each band's span | least band span 32.0 %, least overlap 32.9 %, least room either side of f(VMID) 13.0 % (R2 needs 10); transistors, tt, osc_tt run by tools/spicerun | partly covered: typical corner only; temperature ends and the model's searched-lock case are open (stage 2) |
| R3 | Leakage into VC and VZ is amplified tenfold | pump bench's leakage figure (to be run at 125 °C), spe at the lowest Ip | off leakage into VC + VZ 0.09 nA at tt; 2.9 nA at ss (125 °C) at VC = 0.55 V, from one ss run of pump_tt (within 5 nA); transistors | open (stage 2: 125 °C and spe) |
| R4 | Open-loop trims null DC current, not charge | spe after the fine trim; logic bench's drifting-offset case | none yet | open (stage 2: trim logic and spe bench) |
| R5 | Trim DACs can't reach the mismatch | spe prints codes per seed; a DAC bench on every seed | none yet | open (stage 2). First cut: the trim DACs have only their three top bits built (6..27 uA in 3 uA steps; bits 4..0 present as ports, unused) and the Ip DAC is not built (Ip is 20 uA whatever P4..P0) |
| R6 | Acquisition phase margin at the fast corner | the model's margins and bandwidths at every corner | none yet | open (stage 2: model) |
| R7 | The switch to lock mode can leave work for the integral path | the model's lock-time run; a logic-bench case that a mode switch doesn't toggle | lock_tt (transistors, tt, clean clone's CI, 2026-12-20): with the sink trim at mid-code the lock-mode phase error left the 20 ps window after ACQ went off and LOCK never rose (the finding itself: the pumps' 61 nA at zero phase error, benches/charge_tt.sp); with the preset 0x40, ACQ off at 263.5 ns, LOCK at 327.5 ns and held, 17.7 ppm (doc/failures/loop-lock-mode-vz-drift.md); tests/rtl/tb_lockdet.sv: a burst of misses after the mode switch gives one switch, no toggling (passing) | partly covered: at tt, on transistors; the model's run at every corner is stage 2 |
| R8 | The whole-transistor runs may not fit CI | the CI time table in the README, measured | whole transistor deck 5.7 wall s per simulated ns; lock_tt 38 min, .ci/run about 40 min (CI's signoff run, 2026-12-20) | covered by measurement; over the 30-minute aim, inside 120 |
| R9 | "Bandwidth" has two meanings | the model prints both, with a test on a known loop | none yet | open (stage 2: model) |

## First-cut departures from the plan

- Bias: the Ip DAC is not built (Ip = 20 uA for every code); the pump-3 trim DACs have their top three
  bits only (spice/bias.sp says so). Review R5 stays open until the 8-bit segmented DACs exist.
- Oscillator gain: about 4.6 GHz/V near 4 GHz at tt (benches/osc_tt.sp), not the plan's 2.6 GHz/V,
  and curved (flat below 0.25 V). With Ip fixed at 20 uA the loop runs at about 1.8 times the planned
  gain; the model (stage 2) must size the loop from the measured table.
- Window detector: the integer class only (about 21 and 106 ps at tt); W0 and W1 are not used yet.
- Pump-3 sink trim: the lock_tt preset is 0x40 (12 uA), not mid-code, standing in for the fine trim;
  at mid-code the pumps' switching charge needs 110 ps of static error in lock (benches/charge_tt.sp).
  For UP errors Cz is then scaled about 2.5 times in lock, not 10.
- Pump legs: the two differences meet R1's +-0.2 uA at tt, the single legs do not meet +-1 %;
  at ss, Idn1 - Iup3 reaches 7.5 uA near VC = 0.55 V (doc/failures/cp-ss-high-vc.md, open).
