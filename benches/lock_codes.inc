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
* Ip code 16 (P4..P0 = 10000): 19.4 uA at tt (spice/bias.sp's exponential DAC, benches/dac.sp). Pump-3
* trims at the design's mid-code 0x80 (TS7 = TZ7 = 1): Iup1 - Idn3 = 2.01 uA, Idn1 - Iup3 = 2.04 uA at tt
* (benches/pump.sp). Fine trim F8..F0 = 256 (F8 = 1): its zero code, as the logic's warm start holds it;
* benches/charge.sp puts -25 nA into the filter at zero phase error at tt, lock, VC = VZ = 0.35 V
* (doc/failures/cp-net-charge-pump1.md), which the logic's fine trim is to take out in lock.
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
Vtz6 TZ6 0 0
Vtz7 TZ7 0 {vdd}
Vf0 F0 0 0
Vf1 F1 0 0
Vf2 F2 0 0
Vf3 F3 0 0
Vf4 F4 0 0
Vf5 F5 0 0
Vf6 F6 0 0
Vf7 F7 0 0
Vf8 F8 0 {vdd}
* VC and VZ at the start: where coarse 1, band 21 gives 4.000 GHz at tt (bench osc at tt, 25 C:
* vc_4g = 0.352 V).
.param vc0=0.352 vz0=0.352
* The logic with the same N and codes (its run arguments), warm-started near lock (benches/logic_cosim.inc).
.model lg_logic d_cosim(simulation="ivlng" delay=20e-12
+ sim_args=["$ROOT/build/rtl/alpcap_cosim.vvp" "+nint=16" "+nfrac=0" "+coarse=1" "+band=21" "+ip=16"
+ "+ts=128" "+tz=128" "+fine=256" "+progress=25"])
