# rtl: the presets' waits were shorter than the filter's preset time constant

What failed: pllsim's logic bench, case "holding impedance" (the first-cut filter's 21 and
10.7 kohm preset switches and the bias's 17.5 kohm VMID, model/logicbench.cpp), first run with the
new gain trim (2026-12-20): the Ip code came out 12 where the ideal VMID gives 15 (Ip Rz KVCO / N
11.9 MHz against 13.8 MHz). In its waveform each trim ramp started where the last one had left
Cz (VC = VZ = 0.215 V before a ramp, not 0.35 V), so the null search of the kick chose TZ = 143
where Isink3 = Iup1 lies at 149, and the kick carried 0.5 uA through the holding impedance.

Cause: rtl/trim.sv preset Cz for 32 REF cycles (128 ns) before each ramp, and rtl/seq.sv held PRE
for 64 cycles and LOAD for 32. Cz (13.2 pF) through 10.7 + 17.5 kohm is a 0.38 us time constant
at tt; the filter's settling bench lf_settle gives 2.7 us at ss. The waits were written for an
ideal preset.

Fix: PRE, LOAD and every trim preset last 1024 REF cycles (4.1 us, more than 10 time constants
at tt and 1.5 times lf_settle's ss figure). The case now gives Ip code 15, as with an ideal VMID.
Calibration takes about 0.5 ms of loop time in pllsim (it is not a timed row). A stronger PREZ
switch and a buffered VMID would let the waits shrink again.
