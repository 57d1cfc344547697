* vco_noise: noise of the oscillator's tuning path referred to VC, at the 4 GHz operating point
* (benches/vco_noise.inc has the method), for the ring of spice/vco.sp (tuned through a
* voltage-controlled resistor). Its tuning path is the resistor from the ring's low rail VS to VSS: the
* VC-gated devices Ntv0..Ntv2, their degeneration Ntd0..Ntd2 (Ntd1, Ntd2 also the segments'
* switches), the fixed segments' kit resistors Rf0..Rf2 and their switches Nsf1, Nsf2 (all in the
* ring's current path); the held node is VS. k, b, vc: the
* osc bench's k4g, b4g, vc_4g at the corner (make vco-noise-tt, vco-noise-ss set them with --at). The
* post script benches/vco_noise_jitter.py prints the density's white floor and its value at 1 MHz
* (nV/sqrt(Hz)), L(1 MHz) with the KVCO measured here, and the rms jitter 10 kHz..125 MHz through the
* locked loop's high-pass at crossovers of 1.5 and 2.5 MHz. Flicker figures: BSIM-CMG's defaults (the
* kit's cards set none; the resistors have none). No row uses it.
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15e-15
.param k=1 b=16 vc=0.35
.include ../spice/vco.sp
Xvco VC B0 B1 B2 B3 B4 K0 K1 OUTP OUTN vddv 0 vco
Rhold xvco.vs nh 1e12
.control
set hnode = xvco.vs
set tdevs = ( n.xvco.ntv0 n.xvco.ntd0 r.xvco.rf0 n.xvco.ntv1 n.xvco.ntd1 r.xvco.rf1 n.xvco.nsf1 n.xvco.ntv2 n.xvco.ntd2 r.xvco.rf2 n.xvco.nsf2 )
set tflk = ( n.xvco.ntv0_1overf n.xvco.ntd0_1overf n.xvco.ntv1_1overf n.xvco.ntd1_1overf n.xvco.nsf1_1overf n.xvco.ntv2_1overf n.xvco.ntd2_1overf n.xvco.nsf2_1overf )
.endc
.include vco_noise.inc
.end
