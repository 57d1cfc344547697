# settle: a loop run stopped by an error was carried on by `resume`

What failed: bench settle, case int, ff (`signoff sim signoff/alpcap.toml settle --corner ff`,
the working state just before commit 2b9f08d, 2026-12-21; fine code given by SETTLE_FINE while
designing). The loop deck stopped at 4.875 ns with "Timestep too small ... cause unrecorded" (the
first comparison at ff: settle-cost.md), and then ran on for minutes: its control section read the
stop as LOCK's pause (`stop when v(lock) > VDD/2`, then `resume` for the judged cycles), and
`resume` carried the aborted transient on. The bench only sees the stop in the log at the end, so
the repeat with the next solver setting waited for that run (killed after 4 minutes here;
the ff run of commit 5bef02c, which stopped at the same time, may have spent the same).

Cause: the control section resumed whenever the run had stopped before the .tran's end, whatever
stopped it.

Fix (098abad): it resumes only when LOCK is high at the pause (v(lock) > VDD/2 at the last point); a run
stopped by an error ends there and the bench repeats it with the next setting at once (checked on
a 12 ns copy of the ff deck: it ends at 4.875 ns, no resume). The first setting (trap, xtrtol 2)
stops there at ff whatever the largest step (100, 97 and 50 ps tried); the bench's second setting
is now gear at xtrtol 2, which ran through it, before xtrtol 1 (2.5 times the cost).
