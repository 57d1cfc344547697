* Preset codes for the typical-corner loop run, tied to the rails (no logic drives them in this run).
* Oscillator: coarse 1 (K1 K0 = 01), band 21 (B4..B0 = 10101): the band nearest 4 GHz at mid-VC in the
* coarse code whose band 16 lies nearest 4 GHz, at tt (benches/osc.sp, bench osc at tt, 25 C: 4.00 GHz
* at VC = 0.352 V, KVCO 5.7 GHz/V there).
Vb0 B0 0 {vdd}
Vb1 B1 0 0
Vb2 B2 0 {vdd}
Vb3 B3 0 0
Vb4 B4 0 {vdd}
Vk0 K0 0 {vdd}
Vk1 K1 0 0
* Ip code 16 (P4..P0 = 10000), the plan's code for 20 uA (the first-cut bias holds Ip at 20 uA
* whatever the code). Pump-3 source trim at mid-code 0x80 (TS7 = 1): 18 uA = 0.9 Ip. Pump-3 sink trim
* at 0x40 (TZ6 = 1): 12 uA. The fine trim is not built yet; this preset stands in for it. At mid-code
* the pumps draw a net 61 nA from the filter at zero phase error in lock mode (benches/charge_tt.sp,
* tt: pump 1 -58 nA, pump 2 +26 nA, pump 3 -29 nA; in acquisition -340 nA), which in lock needs a
* static phase error of about 110 ps, past the 20 ps window (doc/failures/loop-lock-mode-vz-drift.md).
* Taking 6 uA off the sink leg, which fires for t_rst (about 25 ps) each cycle, adds 40 nA (charge_tt
* at 0x40: net -21 nA in lock, -298 nA in acquisition): a static error of about 10 ps in lock and 11 ps
* in acquisition, so the mode switch moves it little. Its price: in lock, Iup1 - Idn3 is 8 uA, not 2, so for UP errors Cz is scaled by 1/0.4
* rather than 1/0.1 (DN errors keep 1/0.1); the plan's 8-bit trims and the fine trim in lock are to
* restore the tenfold scaling (review R4, R5; second-review cases C1 and C4).
Vp0 P0 0 0
Vp1 P1 0 0
Vp2 P2 0 0
Vp3 P3 0 0
Vp4 P4 0 {vdd}
Vts0 TS0 0 0
Vts1 TS1 0 0
Vts2 TS2 0 0
Vts3 TS3 0 0
Vts4 TS4 0 0
Vts5 TS5 0 0
Vts6 TS6 0 0
Vts7 TS7 0 {vdd}
Vtz0 TZ0 0 0
Vtz1 TZ1 0 0
Vtz2 TZ2 0 0
Vtz3 TZ3 0 0
Vtz4 TZ4 0 0
Vtz5 TZ5 0 0
Vtz6 TZ6 0 {vdd}
Vtz7 TZ7 0 0
* VC and VZ at the start: where coarse 1, band 21 gives 4.000 GHz at tt (bench osc at tt, 25 C:
* vc_4g = 0.352 V).
.param vc0=0.352 vz0=0.352
