# ALPCAP review table

The faults found in the design review of the plan (R1..R9), each with the test or run that covers it
in this project, its latest figure and the run that made it, or 'open' with the stage that will
cover it. Figures say whether they come from transistors (schematic), or from the model.
Second-review cases (C1..C6) follow the first table.

| | finding | test or run that covers it | latest figure and run | state |
|---|---|---|---|---|
| R1 | Pump legs drift with VC; the tenfold lever removes the integral path | benches/pump_tt.sp: each leg and both differences over VC 0.15..0.55 V, typical corner | see "R1 at typical" below | partly covered: typical corner only; every corner, and spe at both VC ends, are open (stage 2) |
| R2 | A 14 % band can't hold a 10 % move | benches/osc_tt.sp prints each band's span | see "Oscillator" in the README | partly covered: typical corner only; temperature ends and the model's searched-lock case are open (stage 2) |
| R3 | Leakage into VC and VZ is amplified tenfold | pump bench's leakage figure (to be run at 125 °C), spe at the lowest Ip | typical-corner leakage only, see below | open (stage 2: 125 °C and spe) |
| R4 | Open-loop trims null DC current, not charge | spe after the fine trim; logic bench's drifting-offset case | none yet | open (stage 2: trim logic and spe bench) |
| R5 | Trim DACs can't reach the mismatch | spe prints codes per seed; a DAC bench on every seed | none yet | open (stage 2); the first-cut DACs have fewer bits than the plan, see below |
| R6 | Acquisition phase margin at the fast corner | the model's margins and bandwidths at every corner | none yet | open (stage 2: model) |
| R7 | The switch to lock mode can leave work for the integral path | the model's lock-time run; a logic-bench case that a mode switch doesn't toggle | lock_tt shows ACQ off and LOCK held at tt (transistors); tests/rtl lockdet cases | partly covered: the model's run at every corner is open (stage 2) |
| R8 | The whole-transistor runs may not fit CI | the CI time table in the README, measured | see "CI time table" in the README | covered |
| R9 | "Bandwidth" has two meanings | the model prints both, with a test on a known loop | none yet | open (stage 2: model) |
