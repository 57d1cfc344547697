# rtl: an out-of-range N reached the divider's modulus pins (design review G6)

What failed (the review's Icarus bench on the logic of the corners stage): NINT = 5, 28 and 31 at
START put M = 5, 28 and 31 on the pins in FAIL, and a change in lock to NINT = 3 left M = 3; the
divider covers 7..24 (spice/div.sp). The logic bench's bad-N case checked only CAL_FAIL, and both
divider stand-ins (pllsim's engine: any M of at least 1; tests/rtl/plant.sv: M below 7 read as 7)
took such an M quietly.

Cause: rtl/seq.sv took NINT/NFRAC into its target registers wherever START or CHG came and checked
the target only afterwards (in PRE and in CHANGE); the MASH is loaded from the target while held,
so the bad N reached it first, and FAIL loaded it again.

Fix (rtl/seq.sv): the target is checked where START or CHG takes it (NINT 10..20, NFRAC = 0 at 20,
so that the MASH's -3..+4 stays in 7..24). Only a valid target is taken; an invalid one sets the new
output N_ERR to its reason (1 below 10, 2 above 20, 3 at 20 with NFRAC) and changes nothing else: the
N in force stays, and a CHG in TRACK or LOCKED leaves the lock, the state and the modulator alone.
START with an invalid N and no valid one since reset parks in FAIL with M at its reset 16. N_ERR is
not on the d_cosim vector (rtl/alpcap_cosim.sv keeps its 16 bits); the decks' N is checked there at
time 0 as before.

Shown by: tests/rtl/tb_nrange.sv (NINT 0, 5, 9, 21, 31 and 20 with NFRAC 0.5 at START, also through
the warm start, and in lock at N = 16.5: N_ERR, M within 7..24 at every DIV edge, and M at every DIV
edge against a reference MASH 1-1-1 written from its equations that goes on from the modulator's
state at the change with the last valid N; 37 checks); pllsim's logic bench case "out-of-range N"
(NINT 5 at START, 21, 20.5, 9 and 31 in lock); every case of both benches now counts any M outside
7..24 that reaches the divider as a failure (the plant's M_BAD, the engine's divider log). The
planted bug tests/rtl/planted/seq_take_any.patch (the check removed, on a copy) fails tb_nrange on
its M range check (tests/rtl/planted.sh).

Met on the way: the first run of the new per-case M count in pllsim's logic bench failed every case
with one M = 0, 7 ns after time 0, in reset. The Verilated logic starts with every register at 0 and
its asynchronous resets act only on a falling edge; the reset synchronisers' outputs also start at 0,
so the DIV domain never saw a reset edge before the first DIV count. Fix (model/logic_verilated.cpp):
at power-on RST_N is held high for three edges of each clock, then taken low, so every register sees
its reset; the count is then 0 outside in every case.
