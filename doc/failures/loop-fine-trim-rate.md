# Loop benches: the logic's fine trim is too slow for any transistor loop run to see it settle

What was found (the settle runs of commit f3793e5, 2026-12-21, schematic with the oscillator and
divider as a phase model): the logic's fine trim (rtl/finetrim.sv) steps once a block of 512 locked
cycles (review R4, R7), about 2 us a step, while the transistor loop benches (settle, lock_tt, agree)
run 450 to 1000 ns. None of them sees the fine trim move; each presets the fine code from a
measurement (settle: its charge deck; lock_tt: benches/lock_codes.inc from the model bench).

Cause: the trim's rate is the plan's (R4, R7: it averages EARLY over many cycles and stays far below
the locked loop's bandwidth), not a bench's length.

Fix: none in the design. The fine trim's closed loop is judged by the logic bench around the model
(case "drifting offset (R4)", `pllsim logic`), and by the spe bench (next stage). Open: a transistor
run long enough to show one step.
