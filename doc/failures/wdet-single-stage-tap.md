# wdet: tap capacitors had to be found again twice in the slimmed detector

**What failed.** (1) The window latches became latches transparent while P is high (instead of
two NANDs and a set-reset latch each). With the old capacitors (0.5 fF per narrow stage, 2.8 fF per
wide stage) benches/wdet_tt.sp put the edges at 12.5 ps and 96 ps at tt (asked ~20 and ~100; with a
trial PFD whose t_rst was 22.5 ps).
(2) A line of three stages with inverted taps (narrow after one stage, wide after three; two
inverters fewer) with cn = 2.4 fF, cw1 = cw2 = 1.8 fF read "outside" for the narrow window at zero
offset (edge at or below 1 ps) and put the wide edge at 67.5 ps.

**Cause.** (1) Each tap now carries a latch input instead of an inverter and a NAND input, and the
latch decides at P's fall, not through a set-reset race: less delay at the same capacitors.
(2) One stage reaches the latch's threshold as a single ramp, without the pulse-width loss of a
two-stage line, so the estimate scaled from the two-stage line was far too short: the narrow tap
was faster than t_rst (~25 ps) itself.

**Fix.** Swept at tt with the bench (window edges narrow / wide, ps): two-stage narrow tap
cn1 = cn2 = 0.9 fF: 18 / 106.25; 1.05 fF: 22.5 / 113.75; 1.0 fF with 2.65 fF wide stages:
21 / 106.25 (82 devices). One-stage narrow tap (76 devices, kept): cn 4.0 fF, cw 2.2 fF:
28.5 / 106.25; cn 4.6 fF, cw 2.2 fF: 37.5 / 116.25; cn 3.5 fF, cw 2.5 fF: 22.5 / 113.75;
cn 3.35 fF, cw 2.3 fF: 22.5 / 103.75 (wide under 5x narrow); cn 3.1 fF, cw 2.3 fF: 19.5 / 98.75;
kept cn = 3.1 fF, cw1 = cw2 = 2.4 fF: 19.5 / 103.75 (5.3x), EARLY and hold checks passing.
The one-stage tap moves by about 13 ps per fF at tt.
