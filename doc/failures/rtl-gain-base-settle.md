# The gain trim's base count C0 was read before the presets had pulled VC and VZ back

What failed: the bench model's calibration at tt (pllsim on main's blocks at 5f1cb70, replayed
from the decks of `signoff sim ... model --corner tt`, 2026-12-20) chose Ip code 7 (13.2 uA in
lock) where Ip Rz KVCO / N = the gain target needs about code 13 on the measured kick; the
locked crossover came out 1.42 MHz, under the row bw_lock's 1.5 MHz.

Cause (the logic's, rtl/trim.sv): C0 (BASE: presets on, HOLD) is counted 8 REF cycles after the
null code's last ramp, which leaves VC and VZ up to 50 mV below VMID (0.291 V against 0.344 V in
the model's trace). Through the preset switches and VMID's source (Cz 30 pF x about 21 kohm,
0.65 us) the presets need about 4 us to pull them back, half of the 8.2 us count, so C0 read
about 25 MHz low and every kick's C1 - C0 about 12 % high: code 8 (Df 189 MHz against 220 MHz)
was rejected, then 7 kept. The Icarus plant (tests/rtl/plant.sv) moves its held nodes at once,
so it could not show this.

Fix: BASE waits PRESET (1024) cycles with the presets on before its SETTLE and count, as the ramp
kinds do (4.1 us more a calibration). pllsim at tt then chooses Ip code 13: crossover 1.80 MHz,
-3 dB 2.14 MHz, margins 78.96 / 59.43 deg (lock / acquisition).
Left: the kick at code 13 still reads high by VZ's own offset (6.5 mV through PREZ's switch
and VMID's source: the null code TZ0 leaves about 0.3 uA, 1.5 % of Ip). And tb_alpcap_logic's
case "bringup: Ip code within a step of the gain target" now fails: its plant picks code 23
where its ideal formula says 21 (code 22 before this change, already at the tolerance's edge).
The plant's presets act at once, so the longer wait changes
only the counts' phase: with $display in a scratch copy of trim.sv (build/exp/rtl, not committed)
C0 reads 689 instead of 688 and code 22's kick 733 instead of 732, and (C1 - C0) x 24 at code 22
and 23 is 1056 and 1104 against the target 1120 (1056 and 1128 before). One count of a 2048-cycle
count at M = 24 is about half an Ip code, and the plant's own crossing lies between 22 and 23,
1.5 codes above the case's ideal formula, which leaves out the plant's HOLD offset in BASE (pump
1's 2 % UP/DN mismatch through RHC = 38.5 kohm, 12 mV on VC at code 16) and pump 3's null residue
through RHZ. So the case sat at its tolerance's edge before and one count now moves it over. Open:
the case's expectation should carry those two terms of its plant (or the gain's count be longer);
the case stays in as a listed miss.

Mended (G9): the case's expectation now follows the trim's rule on its plant's own voltages
(tests/rtl/tb_alpcap_logic.sv): BASE at VC0 = 0.35 V + RHC Ip16 (MU1 - MD1) (pump 1's 2 % mismatch
through PREC's 38.5 kohm, the offset the first formula left out), the kick at VC1 = 0.35 V + RHZ
(Iup1 - Isink3 at the null code TZ0) + RZ Iup1, and the code the largest whose (C1 - C0) x 24 stays
within GAIN_TARGET x N. With that the case picks the code the trim picks (ip 23, expected 23; tz
0x77, ts 0x84) and has left the listed misses (tests/rtl/misses.txt): tb_alpcap_logic 54 passed,
0 failed (`bash tests/rtl/run.sh` and the image alone, commits b66cad8 and 7a1836a, 2026-12-21).
