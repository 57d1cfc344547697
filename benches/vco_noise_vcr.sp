* vco_noise_vcr: the bench vco_noise (benches/vco_noise.inc has the method) on the candidate
* oscillator tuned through a resistor, benches/sizing/vco_vcr.sp (subcircuit vco_vcr, not yet in the
* loop). Its tuning path is the resistor from the ring's low rail VS to VSS: the VC-gated devices
* Ntv0..Ntv2, their degeneration Ntd0..Ntd2 (Ntd1, Ntd2 also the segments' switches), the fixed
* segments Ntf0..Ntf2 (all in the ring's current path) and the off segments' pull-ups Ntp1, Ntp2; the
* held node is VS. k, b, vc: osc_vcr's k4g, b4g, vc_4g at the corner (make vco-noise-vcr-tt,
* vco-noise-vcr-ss). Flicker figures: BSIM-CMG's defaults (the kit's cards set none). No row uses it.
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15e-15
.param k=1 b=16 vc=0.35
.include sizing/vco_vcr.sp
Xvco VC B0 B1 B2 B3 B4 K0 K1 OUTP OUTN vddv 0 vco_vcr
Rhold xvco.vs nh 1e12
.control
set hnode = xvco.vs
set tdevs = ( n.xvco.ntv0 n.xvco.ntd0 n.xvco.ntf0 n.xvco.ntv1 n.xvco.ntd1 n.xvco.ntf1 n.xvco.ntp1 n.xvco.ntv2 n.xvco.ntd2 n.xvco.ntf2 n.xvco.ntp2 )
set tflk = ( n.xvco.ntv0_1overf n.xvco.ntd0_1overf n.xvco.ntf0_1overf n.xvco.ntv1_1overf n.xvco.ntd1_1overf n.xvco.ntf1_1overf n.xvco.ntp1_1overf n.xvco.ntv2_1overf n.xvco.ntd2_1overf n.xvco.ntf2_1overf n.xvco.ntp2_1overf )
.endc
.include vco_noise.inc
.end
