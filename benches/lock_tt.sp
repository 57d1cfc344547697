* lock_tt: the whole transistor loop with its logic, typical corner (bench of signoff/alpcap.toml)
*
* Every analog block is its transistor subcircuit from spice/, wired by the top spice/alpcap.sp.
* The whole logic (rtl/alpcap_logic.sv) runs in Icarus through d_cosim, warm-started with the codes of
* benches/lock_codes.inc (its lock detector and MASH act during the run; benches/logic_cosim.inc);
* ACQ, LOCK and M reach the analog nets through kit buffer cells, and the codes are tied to the rails.
* REF comes from a 250 MHz source with 30 ps edges through 100 ohm, IREF from a source through
* 1 Mohm, and CLKOUT drives the 20 fF clock spine.
* Start: from power-up (uic), VC and VZ at the lock codes' VC (.ic), N = 16 (NINT = 16, NFRAC = 0), and
* REF's first edge placed (4.3 ns) so that DIV's first regular edge comes over 200 ps after it
* (phase0_ps). Before that edge the divider's power-up edges (0, 1.0, 2.2 ns: its register starts at
* 00000) hold DN on, which takes VC to about 0.20 V within 10 ns (run lt3c, tt, 2026-12-20): the loop
* acquires from about 0.15 V below its lock point, a frequency offset of some 20 %, and VZ recovers
* over about 200 ns. The window detector reads inside from about 185 ns, ACQ goes off 48 cycles later
* and LOCK 16 after that (368 and 432 ns in lt3c), so the run lasts 490 ns to judge the last 10 cycles.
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
