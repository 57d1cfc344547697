ALPCAP: cases from the second review of the plan
================================================

Six cases found by reading the plan and the specification (nothing was simulated in that review).
Each held for the plan as it was written. Below, each case in brief, what this project does about
it, and where it stands. The project's review table of the first review (R1..R9) is in
doc/review.md.

C1. Warming after the start-up trim can reverse the integral path
-----------------------------------------------------------------
Trims made at -40 C leave Iup1 - Idn3 and Idn1 - Iup3 near 0.1 Ip; the legs' ratio drifts with
temperature (gm/ID falls), and a 2-sigma offset drives one difference to zero or below by 125 C.
The fine trim moves only the source code, and a relock does not repeat the coarse trim, so lock is
lost again and again. A spe bench that trims afresh at each temperature does not see it.

State: not built yet (the trim logic and the spe bench are stage 2). Rule for the trim: the sink
code is also trimmed in lock, measured on the pumps; the spe bench also carries codes trimmed at
-40 C to 125 C and back, and requires both differences to stay within 0.05 to 0.15 Ip. Listed in
signoff/pending as case-c1-trim-drift.

C2. In fractional mode the wide lock window can reach a whole reference period
------------------------------------------------------------------------------
With the wide window at five times a narrow window of two oscillator periods (N = 10.1), the wide
window reaches about 4 ns, the whole reference period; a slipping loop never gives four results in a
row outside it, so LOCK stays high on a wrong clock.

State: not built yet. The first-cut window detector has the integer class only (about 21 and
106 ps at tt); its file says so. Rule for the fractional class: a wide window of about 1.6 ns at
every corner instead of the five-times rule, and LOCK also drops when a running count of DIV
against REF is wrong. Listed in signoff/pending as case-c2-frac-window.

C3. The gain trim can't measure the proportional kick with one preset switch for VC and VZ
-----------------------------------------------------------------------------------------
With VC and VZ both tied to VMID a forced UP moves neither; with both released, the kick adds about
one DIV count over the 19 reference cycles before VC leaves its range, which can't pick among
4.5 % DAC steps.

State: not built yet (the gain trim is stage 2), and the first-cut filter still has the plan's one
PRE input for both switches. Rule: the filter gets separate preset controls for VC and VZ; the gain
is measured with VZ held at VMID and VC free, so that a forced UP gives a steady Ip Rz over a long
count; both are released for the slope trims. Listed in signoff/pending as case-c3-gain-trim.

C4. The fine trim can cancel leakage by removing the integral path for DN errors
--------------------------------------------------------------------------------
At Ip = 10 uA, 125 C, 5 nA of leakage and t_rst = 15 to 20 ps, nulling the static error drives
Idn1 - Iup3 to zero or below, so a DN error no longer moves Cz, or moves it the wrong way.

State: not built yet (the fine trim is stage 2). Rule: the fine trim keeps Idn1 - Iup3 within
0.05 to 0.15 Ip and stops there without raising CAL_FAIL; the remaining leakage error stays inside
the 30 ps row. Listed in signoff/pending as case-c4-fine-trim-limit.

C5. A frequency change within the band doesn't clear LOCK or start acquisition
------------------------------------------------------------------------------
Only the lock detector drops LOCK, and it is held off for 256 cycles after a mode switch, so after
a 10 % step within the band LOCK reports a wrong clock for about 1 us and the loop stays slow.

State: not built yet (the sequencer is stage 2). Rule: when a new N takes effect, the sequencer
clears LOCK and the lock counts, turns ACQ on and cancels the hold-off; the lock-time row is timed
to the flag's next rise. Listed in signoff/pending as case-c5-freq-change.

C6. After a change from fractional to integer N, the MASH keeps moving the divider
----------------------------------------------------------------------------------
A first accumulator left at 2^17 keeps the later stages carrying with NFRAC = 0, so the DIV edge
moves by an oscillator period and the 20 ps window never sees 48 good cycles.

State: handled from the start. rtl/mash111.sv clears all accumulators and delay registers when a
new N is loaded and holds its output at zero while NFRAC = 0. tests/rtl/tb_mash111.sv runs the
fractional-to-integer change (16.5 to 16) and checks that the modulus is 16 from the first cycle
(passing in the last run of tests/rtl/run.sh).
