ALPCAP: cases from the second review of the plan
================================================

Six cases found by reading the plan and the specification (nothing was simulated in that review).
Each held for the plan as it was written. Below, each case in short, what this project does about
it, and where it stands. The project's review table (R1..R9, F1..F13 and these cases) is
doc/review.md.

C1. Warming after the start-up trim can reverse the integral path
-----------------------------------------------------------------
Trims made at -40 C leave Iup1 - Idn3 and Idn1 - Iup3 near 0.1 Ip; the legs' ratio drifts with
temperature (gm/ID falls), and a 2-sigma offset drives one difference to zero or below by 125 C.
The fine trim moves only the source code, and a relock does not repeat the coarse trim, so lock is
lost again and again. A spe bench that trims afresh at each temperature does not see it.

State: the review table (doc/review.md), line C1, gives the test or run that covers it and its
latest figure. (This paragraph said "not built yet" when the case was written.)

C2. In fractional mode the wide lock window can reach a whole reference period
------------------------------------------------------------------------------
With the wide window at five times a narrow window of two oscillator periods (N = 10.1), the wide
window reaches about 4 ns, the whole reference period; a slipping loop never gives four results in a
row outside it, so LOCK stays high on a wrong clock.

State: the review table (doc/review.md), line C2, gives the test or run that covers it and its
latest figure. (This paragraph said "not built yet" when the case was written.)

C3. The gain trim can't measure the proportional kick with one preset switch for VC and VZ
-----------------------------------------------------------------------------------------
With VC and VZ both tied to VMID a forced UP moves neither; with both released, the kick adds about
one DIV count over the 19 reference cycles before VC leaves its range, which can't pick among
4.5 % DAC steps.

State: the review table (doc/review.md), line C3, gives the test or run that covers it and its
latest figure. (This paragraph said "not built yet" when the case was written.)

C4. The fine trim can cancel leakage by removing the integral path for DN errors
--------------------------------------------------------------------------------
At Ip = 10 uA, 125 C, 5 nA of leakage and t_rst = 15 to 20 ps, nulling the static error drives
Idn1 - Iup3 to zero or below, so a DN error no longer moves Cz, or moves it the wrong way.

State: the review table (doc/review.md), line C4, gives the test or run that covers it and its
latest figure. (This paragraph said "not built yet" when the case was written.)

C5. A frequency change within the band doesn't clear LOCK or start acquisition
------------------------------------------------------------------------------
Only the lock detector drops LOCK, and it is held off for 256 cycles after a mode switch, so after
a 10 % step within the band LOCK reports a wrong clock for about 1 us and the loop stays slow.

State: the review table (doc/review.md), line C5, gives the test or run that covers it and its
latest figure. (This paragraph said "not built yet" when the case was written.)

C6. After a change from fractional to integer N, the MASH keeps moving the divider
----------------------------------------------------------------------------------
A first accumulator left at 2^17 keeps the later stages carrying with NFRAC = 0, so the DIV edge
moves by an oscillator period and the 20 ps window never sees 48 good cycles.

State: the review table (doc/review.md), line C6, gives the test or run that covers it and its
latest figure. (This paragraph said "not built yet" when the case was written.)
