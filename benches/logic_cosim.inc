* The logic that acts during a loop run, in Icarus through d_cosim (rtl/alpcap_cosim.sv around
* rtl/alpcap_logic.sv, built by make into build/rtl/alpcap_cosim.vvp): the whole logic, warm-started
* with the manual codes of the deck (+cal_skip=1 +warm=1: the loop closed at once, as the decks start
* near lock). The model line lg_logic, with the run's N and codes as run arguments, comes from the
* deck (benches/lock_codes.inc), so that the codes the logic holds are the codes tied to the blocks.
* Its reset comes from the SoC's power-on reset (released at 2 ns); its inputs are read through
* adc_bridges with 1 ps delays and one threshold at VDD/2 (a band between two thresholds reads as X,
* and 0 -> X -> 1 is two rising edges to the logic: doc/failures/cosim-double-edge.md).
* din[5:0] = {rst_n, ref, div, win_n, win_w, early}; dout[15:0] as rtl/alpcap_cosim.sv lists it
* (the first node of a d_cosim vector is its most significant bit; bits marked b leave inverted,
* because d_cosim holds every output at 0 through the operating point: doc/failures/rtl-cosim-initial-zero.md).
* Outputs that move during a loop run reach the analog nets through 100 ohm and a kit buffer cell,
* HB1xp67 (the kit's BUFx2, BUFx3 and BUFx4 give ngspice no operating point here, see
* doc/failures/kit-bufx-op.md): ACQ, LOCK and M4..M0. EN, PREC, PREZ, FUP, FDN, EN3 and W hold their
* warm-start values for the whole of a run this short (bias on, presets off, no force, pump 3 on) and
* are left unloaded; the deck ties those block pins to the rails. The coarse code, band, Ip, trims and
* fine code are not on the vector (ivlng carries at most 32 output bits); the logic holds the manual
* codes of its run arguments (the fine trim's first step comes 34 REF cycles after LOCK: rtl/finetrim.sv), and the deck ties the
* same codes to the blocks.
* Solver settings that go with this hookup (doc/failures/rtl-cosim-smoke.md): d_cosim delay and
* bridge edges of 20 ps, no less than the run's largest step (4 or 5 ps); abstol 1e-10.
.options abstol=1e-10
Vrstn RST_N 0 PWL(0 0 2n 0 2.02n {vdd})
.model lg_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12)
Alg_adc [RST_N REF DIVOUT WIN_N WIN_W EARLY] [lg_rst lg_ref lg_div lg_wn lg_ww lg_e] lg_adc
Alg [lg_rst lg_ref lg_div lg_wn lg_ww lg_e]
+ [lg_lock lg_fail lg_enb lg_prec lg_prez lg_fup lg_fdn lg_en3b lg_acqb lg_w1 lg_w0
+  lg_m4b lg_m3 lg_m2 lg_m1 lg_m0] lg_logic
.model lg_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
Alg_iacq lg_acqb lg_acq lg_inv
Alg_im4 lg_m4b lg_m4 lg_inv
.model lg_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=20e-12 t_fall=20e-12)
Alg_dac [lg_acq lg_lock lg_m4 lg_m3 lg_m2 lg_m1 lg_m0] [acq_s lock_s m4_s m3_s m2_s m1_s m0_s] lg_dac
Racq  acq_s  acq_d  100
Rlock lock_s lock_d 100
Rm4   m4_s   m4_d   100
Rm3   m3_s   m3_d   100
Rm2   m2_s   m2_d   100
Rm1   m1_s   m1_d   100
Rm0   m0_s   m0_d   100
xb_acq  0 VDD acq_d  ACQ  HB1xp67_ASAP7_75t_R
xb_lock 0 VDD lock_d LOCK HB1xp67_ASAP7_75t_R
xb_m4   0 VDD m4_d   M4   HB1xp67_ASAP7_75t_R
xb_m3   0 VDD m3_d   M3   HB1xp67_ASAP7_75t_R
xb_m2   0 VDD m2_d   M2   HB1xp67_ASAP7_75t_R
xb_m1   0 VDD m1_d   M1   HB1xp67_ASAP7_75t_R
xb_m0   0 VDD m0_d   M0   HB1xp67_ASAP7_75t_R
* LOCK goes to the SoC: a kit inverter's input stands for its load.
xl_lock 0 VDD LOCK lock_l INVx1_ASAP7_75t_R
