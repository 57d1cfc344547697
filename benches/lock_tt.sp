* lock_tt: the whole transistor loop with its logic, typical corner (bench of signoff/alpcap.toml)
*
* Every analog block is its transistor subcircuit from spice/, wired by the top spice/alpcap.sp.
* The logic that acts during the run (lock detector in the REF domain, MASH 1-1-1 in the DIV domain)
* runs in Icarus through d_cosim; each of its outputs reaches the analog nets through a kit buffer
* cell. Codes that no logic drives in this run are tied to the rails at their presets: the band
* found by the oscillator bench, Ip = 20 uA, pump-3 trims at mid-code, EN3 on, PREC and PREZ released.
* REF comes from a 250 MHz source with 30 ps edges through 100 ohm, IREF from a source through
* 1 Mohm, and CLKOUT drives the 20 fF clock spine.
* Start: VC and VZ preset near lock (.ic), N = 16 (NINT = 16, NFRAC = 0), and REF's first edge
* placed (3.4 ns) so that the phase error at the first comparison is over 200 ps (phase0_ps).
* Prints: lock_flag (LOCK high and ACQ low over the last 60 ns), freq_error_ppm (mean DIV period of the
* last 24 reference cycles against 4 ns), t_acq_off and t_lock (s), phase0_ps.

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
