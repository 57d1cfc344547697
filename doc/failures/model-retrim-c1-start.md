# The logic bench's warming case passes or fails on where the earlier cases left the trims (C1) (fixed)

What failed: tests/rtl/tb_alpcap_logic.sv, case C1 (pump 3's legs warm by 9 % of Ip after the trim,
and rtl/retrim.sv must bring both pulsed differences back into 0.05 .. 0.15 Ip in lock) failed with
the fractional switch point in rtl/lockdet.sv (doc/failures/model-frac-residue.md): before the
warming TS was 0x83, not 0x7b, both differences fell to about 0.01 Ip (D_UP 0.0123, D_DN 0.0159),
and the retrim made no step in 60000 cycles (D_UP, D_DN and the codes unchanged at the end). With
main's logic (3bf2948) the case starts from TS 0x7b (D_DN 0.0535) and passes (D_UP 0.0875, D_DN
0.0911 at the end). The second half of the case (differences too strong, 0.19 Ip) passes in both.
Icarus, `bash tests/rtl/run.sh`, 2026-12-21.

Cause, as far as found: the earlier cases run a fractional stretch, whose switch now waits for the
switch point: every later event of the bench comes 8 ns (two REF cycles) later (the bench's log of
LOCK's falls: 471.996 -> 472.004 us), and the source trim that the case inherits from the relock
before it differs by one retrim step (8 codes). The logic's change does not act in the integer
class, where C1 runs. That the retrim then makes no step with both differences near 0.01 Ip is not
explained yet: with both lock-mode differences that small the fine trim may never rest for
REST = 2048 cycles within a step, which a round needs before its first probe (not checked).

Open: the case is listed as a miss (tests/rtl/misses.txt) and stays in. It needs a start that
does not depend on the cases before it (the warming from a fresh bring-up), and the retrim's
behaviour with both differences near zero found (rtl/retrim.sv), which is review C1's own case.

## Cause and fix (2026-12-21)

The same case in pllsim's logic bench (bench logic, tests/cases/loop_typed.txt) failed too once the
gain trim's target changed (model/bench.cpp, kGainHz): at 14.0, 14.5 and 15.7 MHz it ended with
D_UP 0.0113 and D_DN 0.0174 of Ip and no step, at 13.75, 15.0 MHz it passed (pllsim logic with
LOGIC_CASES=warming, the logic of this commit's parent, 2026-12-21). Traced: the loop's phase error
stayed within +-2.5 ps for the whole 60 us, so no probe ever ran; the fine code dithered over three
codes (272 .. 274). REST restarted whenever the code moved more than one from the code REST began at,
so a REST that began at an end of the dither (272 or 274) restarted at the next swing to the other
end, and began again at an end: the round never came. Whether it began at the middle depended on
the cycle it began, hence on the earlier cases and the Ip code.

Fix: rtl/retrim.sv keeps the least and greatest fine code since REST began and restarts REST only
when they span more than three codes (a dither of a step either way about one code). The warming case
then passes at every target tried (13.75, 14.0, 14.5, 15.0, 15.7, 17.0 MHz: D_UP 0.066 to 0.122, D_DN
0.082 to 0.146), tb_alpcap_logic's case c1 passes again (`bash tests/rtl/run.sh`: 240 passed, the
listed miss removed) and the logic bench has no failure.
