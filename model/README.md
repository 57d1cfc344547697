# pllsim: the ALPCAP loop model

An event-driven C++17 model of the whole loop that wraps the Verilated logic (rtl/alpcap_logic.sv)
and takes its parameters from block benches at the corner (plan: architecture, "Model and benches").
Built from source by `make model` (model/Makefile: g++ -O2, no -march=native; Verilator for the logic;
Eigen for the filter); tested by `make model-test` (GoogleTest: tests/model/test_*.cpp; and the
bench's measurements in benches/model/measure.py by Python's unittest: tests/model/test_measure.py).

## Commands

    build/model/pllsim loop FILE          a loop written as plain text: crossover, closed-loop -3 dB
                                          bandwidth and phase margin of each mode (tests/cases/loop_plan_n16.txt)
    build/model/pllsim ring FILE          the ring's power for a first jitter estimate (F12)
    build/model/pllsim model PARAMS [DIR] the bench `model` (rows lock_time, bw_lock, pm_lock, pm_acq, bw_acq)
    build/model/pllsim logic PARAMS [DIR] the bench `logic` (rows logic_failures, logic_cases)
    build/model/pllsim agree-codes PARAMS the bench `agree`: the codes of a searched lock at N = 16
    build/model/pllsim agree-run PARAMS DIR START   the bench `agree`: the model's REF phase step
                                          from the deck's state (START: key-value lines)

PARAMS is the parameter file that benches/model/measure.py writes at a corner (format in
model/params.hpp; tests/cases/params_plan.txt is the plan's loop, written from architecture.md). DIR receives
waveforms (one line a reference cycle), never committed.

## What it models (files)

| file | what |
|---|---|
| loop.cpp | the linear loop: Z(s) = (s Cz Rz + 1 + A - B) / (s (s Cp Cz Rz + Cp + Cz)), L(s) = i1 Z KVCO / (N s) e^(-sT/2); crossover, margin, closed-loop -3 dB (both meanings, R9); the oscillator's jitter through the loop |
| looptext.cpp | the loop's text form |
| rc.cpp | the filter (Rz, Cz, Cp, the preset switches' resistance to the VMID node and VMID's own source resistance, a star) solved exactly for constant currents: x(t) = x0 + t phi1(At)(A x0 + b) |
| params.cpp | the measured blocks: f(VC, band, coarse) (monotone cubic in VC, period linear in the band code between measured bands), each pump leg against its output voltage, the codes' effect at VMID, t_rst, pump 3's pulse-width difference, windows, EARLY's offset, the pumps' net charge a cycle at zero phase error in each mode, the charge each pump leaves at a mode change |
| engine.cpp | events: REF's edges, the divider's counts (where the oscillator's phase reaches the modulus), DIV's arrival at the PFD t_div later, the PFD's reset t_rst after its second input; pump currents held between events (re-read every 25 ps while a pump conducts); the window detector's result latched on REF's fall and read by the logic on REF's rise; every divider count that loads an M outside the transistor divider's 7..24 is counted (review G6: the engine divides by max(1, M) to go on, and the benches model, agree, lock-codes fail on a count above zero; the logic bench checks it at every count) |
| logic_verilated.cpp | the logic's ports (the agreed list and its additions) |
| locktimer.cpp | the lock time: from the step to where LOCK stays high and the frequency stays within 100 ppm to the end; the frequency error in fractional mode (a Hann-weighted mean over 129 REF cycles, below); truncated or garbled input fails |
| bench.cpp | the bench `model`: chains of 10 % steps within one band from searched locks (reset, bias, presets, band search, trims, lock; the logic's same-band SPAN programmed from the measured bands over VC 0.2 .. VDD - 0.2 V, and the calibration's trace printed for the first chain), each step from the lock the one before left: up and down near N = 10, 16 and 20, integer and fractional, and to the chosen band's same-band span's edges (review G7); at every step the time ACQ fell, the residue then (the frequency over the 129 cycles from the fall), LOCK's rise and the lock time, and the linear loop at the step's end with the codes then on the pins (G8; signoff takes the worst); two loops held at a static error of +-300 ps in fractional mode (N 10.26 and 19.91), where LOCK must never rise (G7); if a searched lock fails the rows get no figure, and the same steps run with lock_tt's preset codes as a diagnostic (figures named *_manual) |
| logicbench.cpp | the bench `logic`: 14 cases (reset, band search, trim, lock, C5 change in band, R7 mode switch, loss of lock, failed calibration, R4 drift, F11 a and b, the presets' holding impedance, C1 warming, C6 fractional to integer), PASS/FAIL per check |
| bench.cpp (agree) | the bench `agree`, model side: the codes (agree-codes), then the run from the transistor deck's state at one REF edge with the same REF phase step (agree-run); the engine's warm mask shows the logic as rtl/alpcap_cosim.sv shows it to the deck |

## What it leaves out (so far)

Noise (every jitter figure is an estimate, and only `pllsim ring` gives one); the divider's own
timing beyond a fixed delay; pump 3's skew as a time (only its width difference is charge); the fine
trim's step is the plan's 0.5 nA until the bias has it. The fractional windows are measured by the
bench's detector deck (W0 high): `pllsim model` refuses a parameter file without them. The parameter file lists each such default
and pllsim prints it.

## The frequency error

The lock timer's frequency error is the oscillator's mean frequency over 129 reference cycles (516 ns)
centred on each cycle, Hann-weighted (model/locktimer.hpp, freq_error_ppm; doc/failures/
model-ppm-window.md): in fractional mode each cycle's pulse kicks the oscillator's phase through the
proportional path, and a rectangular mean keeps the kicks at its two ends whole (64 cycles read the
MASH's modulation as 35 ppm rms with 115 ppm peaks after 11.4 -> 10.26 at tt); weights that fall
smoothly to zero at both ends read it as about 2 ppm rms, 5 ppm at most.

## Cost of the benches `model` and `agree`

Measured on this machine, 2026-12-20 (one ngspice thread, other runs on the machine), third pass on
main's PFD, window detector, 160-device divider, rebuilt pumps and bias (doc/failures/
model-bench-cost.md has the attempts):

| run | lf | pumps | codes | osc | pfd_op + pfd | whole bench (wall) |
|---|---|---|---|---|---|---|
| model tt (cb31546) | 5.9 s | 12.7 s | 33.4 s | 68.6 s | 348 s | 511 s |
| model ss (cb31546) | 1.3 s | 8.6 s | 18.9 s | 70.3 s | 303 s | 446 s |
| model ff (36f1a3b) | 10.2 s | 24.6 s | 61.3 s | 107.2 s (2 ps) | 510 s (2 ps) | 742 s |

The detector deck (9 aligned cycles and 19 ladder offsets, 76 ns: bias and pumps from their own
operating point, PFD and window detector from power-up) is two thirds of the bench; it holds no
step above 3 ps (2 ps at ff). The oscillator deck runs at the loop deck's settings (trap, reltol
2e-3, 5 ps) at tt and ss, 2 ps at ff. The bench is over its share of 5 core-minutes a corner.
