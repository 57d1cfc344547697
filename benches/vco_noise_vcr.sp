* vco_noise_vcr: the bench vco_noise (benches/vco_noise.inc has the method) on the candidate
* oscillator tuned through a resistor, benches/sizing/vco_vcr.sp (subcircuit vco_vcr, not yet in the
* loop). Its tuning path is the resistor from the ring's low rail VS to VSS: the VC-gated devices
* Ntv0..Ntv2, their degeneration Ntd0..Ntd2, the fixed segments Ntf0..Ntf2 (all in the ring's
* current path) and the off segments' pull-ups Ntp1, Ntp2; the held node is VS. k, b, vc: osc_vcr's
* k4g, b4g, vc_4g at the corner (make vco-noise-vcr-tt, vco-noise-vcr-ss). Flicker figures:
* BSIM-CMG's defaults (the kit's cards set none). No row uses it.
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15e-15
.param k=1 b=16 vc=0.35
.include sizing/vco_vcr.sp
Xvco VC B0 B1 B2 B3 B4 K0 K1 OUTP OUTN vddv 0 vco_vcr
Rhold xvco.vs nh 1e12
.control
set hnode = xvco.vs
set tdevs = ( ntv0 ntd0 ntf0 ntv1 ntd1 ntf1 ntp1 ntv2 ntd2 ntf2 ntp2 )
set tflk = ( ntv0_1overf ntd0_1overf ntf0_1overf ntv1_1overf ntd1_1overf ntf1_1overf ntp1_1overf ntv2_1overf ntd2_1overf ntf2_1overf ntp2_1overf )
.endc
.include vco_noise.inc
.end
