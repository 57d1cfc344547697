* osc_vcr: the bench osc (benches/osc.sp: its method, schedule and figures) on the candidate
* oscillator tuned through a resistor, benches/sizing/vco_vcr.sp (subcircuit vco_vcr, not yet in
* the loop), with the same loads: buffer, spine and divider. spice/vco.sp is not used. The body is
* benches/osc_vcr.inc, made from benches/osc.inc by the Makefile (make benches/osc_vcr.inc).

.param vdd=0.7 rscale=1 cscale=1 cwire=0.15e-15
.param full=0
.include osc_vcr.inc
.end
