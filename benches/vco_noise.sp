* vco_noise: noise of the oscillator's tuning path referred to VC, at the 4 GHz operating point
* (benches/vco_noise.inc has the method), for the ring of spice/vco.sp (a mirror-fed header: the
* tuning path is the VC linearizer, the diode Nd, the headers Nh0..Nh2 and their gate switches; the
* ring's current node is VT). k, b, vc: the osc bench's k4g, b4g, vc_4g at the corner (make
* vco-noise-tt, vco-noise-ss set them with --at). The post script benches/vco_noise_jitter.py prints
* the density's white floor and its value at 1 MHz (nV/sqrt(Hz)), L(1 MHz) with the KVCO measured
* here, and the rms jitter 10 kHz..125 MHz through the locked loop's high-pass at crossovers of 1.5
* and 2.5 MHz. Flicker figures: BSIM-CMG's defaults (the kit's cards set none). No row uses it.
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15e-15
.param k=1 b=21 vc=0.352
.include ../spice/vco.sp
Xvco VC B0 B1 B2 B3 B4 K0 K1 OUTP OUTN vddv 0 vco
Rhold xvco.vt nh 1e12
.control
set hnode = xvco.vt
set tdevs = ( n.xvco.nmn n.xvco.nmn3 n.xvco.nmp n.xvco.nmp3 n.xvco.nfix n.xvco.nd n.xvco.nh0 n.xvco.nh1 n.xvco.nh2 n.xvco.npg1 n.xvco.npu1 n.xvco.npg2 n.xvco.npu2 )
set tflk = ( n.xvco.nmn_1overf n.xvco.nmn3_1overf n.xvco.nmp_1overf n.xvco.nmp3_1overf n.xvco.nfix_1overf n.xvco.nd_1overf n.xvco.nh0_1overf n.xvco.nh1_1overf n.xvco.nh2_1overf n.xvco.npg1_1overf n.xvco.npu1_1overf n.xvco.npg2_1overf n.xvco.npu2_1overf )
.endc
.include vco_noise.inc
.end
