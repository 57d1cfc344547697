# div: spurious edges in the rippled TSPC clocks (closed)

What failed: with rvt, two-fin cells 1 to 3 and an lvt cell 0 (benches/sizing/div_quick.sp, tt,
4 GHz, N = 16), the chain gave DIVOUT periods of 16, 17, 17 (one fin in cells 2 and 3) and then
16, 17, 5, 12, ... (two fins). A0 showed one early re-rise per output cycle (intervals of 1.23 and
1.77 input periods instead of 2), A1 and A2 followed with wrong periods.

Cause: each A_i, the output of a TSPC flip-flop, clocked the next cell. A TSPC output stage pulls its
output low for a moment at the clock's rise before the precharged node settles, and a slow, heavily
loaded output (eight clock gates) turns that dip into an extra clock edge for the next cell.

Fix: all eight flip-flops are now static transmission-gate master-slave flip-flops with clocked
feedback; each A_i is the output of a static inverter (two fins where it clocks the next cell) and
each cell makes its own CKB with a local inverter. The same bench (tt, 4 GHz, N = 16) then gives
DIVOUT periods of exactly 16 input periods, and benches/div_tt.sp divides 7, 16, 24 and the
16 -> 17 -> 15 sequence at 4 GHz and 24, 7 at 6 GHz (tt).

Later: cell 0 is TSPC again, and its A0, which clocks cell 1, is the TSPC node through a static
inverter; cells 1..3 stay static. benches/div_tt.sp was replaced by benches/div.sp.
