* lock_tt: the whole transistor loop with its logic, typical corner (bench of signoff/alpcap.toml)
*
* Every analog block is its transistor subcircuit from spice/, wired by the top spice/alpcap.sp.
* The whole logic (rtl/alpcap_logic.sv) runs in Icarus through d_cosim, warm-started with the codes of
* benches/lock_codes.inc (its lock detector and MASH act during the run; benches/logic_cosim.inc);
* ACQ, LOCK and M reach the analog nets through kit buffer cells, and the codes are tied to the rails.
* REF comes from a 250 MHz source with 30 ps edges through 100 ohm, IREF from a source through
* 1 Mohm, and CLKOUT drives the 20 fF clock spine.
* Start: from power-up (uic), VC and VZ preset (.ic) with a frequency offset from the lock point, N = 16
* (NINT = 16, NFRAC = 0), and REF's first edge placed (4.3 ns) so that the phase error at the first
* comparison is over 200 ps (phase0_ps).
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
