# rtl: pump 3's codes were never retrimmed in lock (second review C1)

What failed: pllsim's logic bench, case C1 (pump 3's legs drift +10 % against pump 1's over
20 us in lock, first pass, 2026-12-20): "differences at the end: Iup1 - Isink3 = 0.0152,
Idn1 - Isrc3 = 0.0203 of pump 1 (0.05 .. 0.15)": FAIL. The logic moved only FINE in lock.

Cause: the open-loop trims run once at bring-up; nothing in lock measured the pulsed differences,
and the fine trim (a current into VZ) can't change them (C4).

Fix: rtl/retrim.sv measures them in lock on the pumps themselves. A steady current dI into VZ is
balanced by the pulsed difference D of the side it pushes the phase to (D t_e = dI T), so a probe
of K fine steps reaches the narrow window only when D < K LSB T / W_N. Probes of K_LO and K_HI
(D = 0.07 and 0.13 Ip) on each side step TZ or TS by 8 codes (2.8 % of Ip) towards the band; a
probe ends at its first narrow miss, so LOCK holds. The integer class only (the fractional narrow
window of 500 ps is beyond the fine trim's reach: open there). Tests: pllsim's case C1 now ends at
0.093 and 0.098 of pump 1 with LOCK held (logic bench, plan parameters); Icarus tb_alpcap_logic,
cases c1 (warming by 0.09 Ip, and cooling by 0.14 Ip) with a plant whose static error is the
charge error over D. A first Icarus run that warmed the legs in one step, before the fine trim had
settled, lost LOCK once: the plant's 20 ps of uncancelled error grew tenfold as D fell to 0.012
(the C1 hazard itself); the case now lets the fine trim settle and warms in nine steps.
