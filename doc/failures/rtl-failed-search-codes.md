# rtl: a failed band search left the old band on the pins

**What failed.** tests/rtl/tb_alpcap_logic.sv, case cal_band (N = 10, lowest band 2.9 GHz):
"the search ended at the lowest band" failed: after CAL_FAIL the pins showed band 16, the reset
preset, not the band the search had ended on.

**Cause.** rtl/seq.sv took the search's codes only on success, so the parked loop ran at a band
unrelated to the target, and the bring-up code would read back a band the search never chose.

**Fix.** The searched coarse code and band are kept on a failure too (FMID is cleared, so a later
change is never taken as "in the band"). The case passes: band 0, coarse 0, CAL_FAIL, then a new
target (CHG) clears CAL_FAIL and locks.
