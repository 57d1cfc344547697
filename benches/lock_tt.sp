* lock_tt: the whole transistor loop with its logic, typical corner (bench of signoff/alpcap.toml)
*
* Every analog block is its transistor subcircuit from spice/, wired by the top spice/alpcap.sp.
* The whole logic (rtl/alpcap_logic.sv) runs in Icarus through d_cosim, warm-started with the codes of
* benches/lock_codes.inc (its lock detector and MASH act during the run; benches/logic_cosim.inc);
* ACQ, LOCK and M reach the analog nets through kit buffer cells, and the codes are tied to the rails
* through 2 kohm each.
* REF comes from a 250 MHz source with 30 ps edges through 100 ohm, IREF from a source through
* 1 Mohm, and CLKOUT drives the 20 fF clock spine.
* Start: from power-up (uic), the loop held (FUP = FDN = 1) until 13.3 ns while the divider's register
* loads (its power-up edges at 0, 1.0 and 2.2 ns would otherwise hold DN on and take VC to about 0.20 V:
* run lt3c, doc/failures/loop-deck-speed.md), then released with VC and VZ 20 mV below the lock codes'
* VC (a frequency offset of about 3 %) at N = 16 (NINT = 16, NFRAC = 0); phase0_ps is the first
* comparison after the release (194 ps in run lt7x1). LOCK rose at 396.4 ns there, so the run lasts
* 450 ns to judge the last 10 cycles.
* Prints: lock_flag (LOCK high and ACQ low over the last 10 reference cycles, and the measured REF-to-DIV
* phase error there inside 20 ps and not drifting: review F10), freq_error_ppm (mean DIV period of the
* last 24 reference cycles against 4 ns), pe_last_ps and pe_drift_ps (that phase error's mean over the
* last 8 cycles and its drift between their two halves), t_acq_off and t_lock (s), phase0_ps.

.include ../spice/pfd.sp
.include ../spice/cp1.sp
.include ../spice/cp2.sp
.include ../spice/cp3.sp
.include ../spice/lf.sp
.include ../spice/vco.sp
.include ../spice/div.sp
.include ../spice/bias.sp
.include ../spice/buf.sp
.include ../spice/wdet.sp
.include ../spice/alpcap.sp
.include loop_tt.inc
.end
