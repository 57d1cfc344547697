cosim_smoke: the lock logic through d_cosim (Icarus), bridges and kit buffers
* Proves the hookup the whole-loop deck copies: adc_bridge on the inputs, d_cosim running
* build/rtl/alpcap_cosim.vvp (make -f rtl/Makefile), dac_bridge on the outputs, each output through
* a kit BUFx2 loaded by a kit INVx1.
* Stimulus: REF and DIV 250 MHz; WIN_N high from the 3rd cycle, one miss, then high; a second
* reset at 300 ns takes the second N (+nfrac2 = 2^17, N = 16.5).
* Prints t_acq_off_ns, t_lock_ns (expected 234.0x and 298.0x: the 48th and 64th hit after the
* miss) and the modulus: constant 16 in the first part, mean 16.5 in the second.

.param vdd=0.7
.param cwire=0.15e-15
.include $ROOT/build/kitcells.sp

Vdd VDD 0 {vdd}
Vss VSS 0 0

* ---- stimulus (50 ohm sources, 20 ps edges) ----
* REF rises at 2 + 4k ns; DIV rises at 3 + 4k ns.
Vref ref_s 0 PULSE(0 {vdd} 2n 20p 20p 1.98n 4n)
Rref ref_s ref 50
Cref ref 0 1f
Vdiv div_s 0 PULSE(0 {vdd} 3n 20p 20p 1.98n 4n)
Rdiv div_s div 50
Cdiv div 0 1f
* RST_N: low to 3 ns; low again 300..304 ns (takes the second N)
Vrst rst_n 0 PWL(0 0 3n 0 3.02n {vdd} 300n {vdd} 300.02n 0 304n 0 304.02n {vdd})
* WIN_N changes on REF's falling edges (4k ns): high from 12 ns, one cycle low 40..44 ns
Vwinn win_n 0 PWL(0 0 12n 0 12.02n {vdd} 40n {vdd} 40.02n 0 44n 0 44.02n {vdd})
Vwinw win_w 0 {vdd}
Vearly early 0 0

* ---- the logic ----
* Input thresholds 0.45..0.55 VDD; 1 ps bridge delays (XSPICE defaults are 1 ns).
.model adc_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12)
* din[5:0] = {rst_n, ref, div, win_n, win_w, early}: the first node is the MSB.
Aadc [rst_n ref div win_n win_w early] [d_rst d_ref d_div d_winn d_winw d_early] adc_in
* d_cosim delay 20 ps (a kit flop's clock-to-output, roughly): at least the largest time step, so
* that d_cosim never has to cut a step back to an output that lies in the past.
.model alpcap_logic d_cosim(simulation="ivlng" delay=20e-12
+ sim_args=["$ROOT/build/rtl/alpcap_cosim.vvp" "+nint=16" "+nfrac=0" "+nint2=16" "+nfrac2=131072"])
* dout[6:0] = {acqb, lock, m4b, m3, m2, m1, m0}: the first node is the MSB. ACQ and M4 leave the
* Verilog inverted and are turned back here: d_cosim holds its outputs at ZERO through the
* operating point, and the inverters make that ACQ = 1, M = 16 (LOCK = 0) from time 0.
Alogic [d_rst d_ref d_div d_winn d_winw d_early] [d_acqb d_lock d_m4b d_m3 d_m2 d_m1 d_m0] alpcap_logic
.model inv_1p d_inverter(rise_delay=1e-12 fall_delay=1e-12)
Ainv_acq d_acqb d_acq inv_1p
Ainv_m4 d_m4b d_m4 inv_1p
* 0 / VDD levels (VDD = 0.7 at tt), 20 ps edges; 100 ohm out of each bridge (a real source
* impedance; a bridge straight onto a kit cell's input failed the operating point, doc/failures).
.model dac_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15
+ t_rise=20e-12 t_fall=20e-12)
Adac [d_acq d_lock d_m4 d_m3 d_m2 d_m1 d_m0] [acq_s lock_s m4_s m3_s m2_s m1_s m0_s] dac_out
Racq  acq_s  acq_d  100
Rlock lock_s lock_d 100
Rm4   m4_s   m4_d   100
Rm3   m3_s   m3_d   100
Rm2   m2_s   m2_d   100
Rm1   m1_s   m1_d   100
Rm0   m0_s   m0_d   100

* ---- outputs through kit buffers (VSS VDD A Y), each loaded by a kit inverter ----
xb_acq  VSS VDD acq_d  acq  BUFx2_ASAP7_75t_R
xb_lock VSS VDD lock_d lock BUFx2_ASAP7_75t_R
xb_m4   VSS VDD m4_d   m4   BUFx2_ASAP7_75t_R
xb_m3   VSS VDD m3_d   m3   BUFx2_ASAP7_75t_R
xb_m2   VSS VDD m2_d   m2   BUFx2_ASAP7_75t_R
xb_m1   VSS VDD m1_d   m1   BUFx2_ASAP7_75t_R
xb_m0   VSS VDD m0_d   m0   BUFx2_ASAP7_75t_R
xl_acq  VSS VDD acq  acq_l  INVx1_ASAP7_75t_R
xl_lock VSS VDD lock lock_l INVx1_ASAP7_75t_R
xl_m4   VSS VDD m4   m4_l   INVx1_ASAP7_75t_R
xl_m3   VSS VDD m3   m3_l   INVx1_ASAP7_75t_R
xl_m2   VSS VDD m2   m2_l   INVx1_ASAP7_75t_R
xl_m1   VSS VDD m1   m1_l   INVx1_ASAP7_75t_R
xl_m0   VSS VDD m0   m0_l   INVx1_ASAP7_75t_R
Cw_acq acq VSS {cwire}
Cw_lock lock VSS {cwire}
Cw_m4 m4 VSS {cwire}
Cw_m3 m3 VSS {cwire}
Cw_m2 m2 VSS {cwire}
Cw_m1 m1 VSS {cwire}
Cw_m0 m0 VSS {cwire}


* abstol 100 pA: at the 1 pA default a kit BUFx2 whose output sits low holds the step near 0.5 ps
* (doc/failures/rtl-cosim-smoke.md); these are logic-level nodes, no current is measured.
.options method=trap abstol=1e-10
.control
* largest step 5 ps: at 10 ps the dac_bridge edges end in 'timestep too small' (doc/failures)
tran 2p 460n 0 5p
let tend = time[length(time)-1]
echo "t_end_ns = $&tend"
if tend < 459e-9
  echo "cosim_smoke: FAIL: the run stopped early"
end
* the modulus read back from the buffered bits (threshold VDD/2)
let vh = 0.5*v(vdd)
let mval = 16*(v(m4) gt vh) + 8*(v(m3) gt vh) + 4*(v(m2) gt vh) + 2*(v(m1) gt vh) + (v(m0) gt vh)
meas tran acq_0 find v(acq) at=0
meas tran lock_0 find v(lock) at=0
meas tran m_0 find mval at=0
meas tran acq_1n find v(acq) at=1n
meas tran t_acq_off when v(acq)=0.35 fall=1
meas tran t_lock when v(lock)=0.35 rise=1
let t_acq_off_ns = t_acq_off*1e9
let t_lock_ns = t_lock*1e9
echo "acq_at_0_v = $&acq_0"
echo "lock_at_0_v = $&lock_0"
echo "m_at_0 = $&m_0"
echo "t_acq_off_ns = $&t_acq_off_ns"
echo "t_lock_ns = $&t_lock_ns"
* modulus sampled at DIV's falling edges (mid-cycle): 48 cycles at NFRAC = 0, 32 at NFRAC = 2^17
let k = 0
let s1 = 0
let mn1 = 99
let mx1 = 0
while k < 48
  let ts = 105e-9 + 4e-9*k
  meas tran mk find mval at=$&ts
  let s1 = s1 + mk
  if mk < mn1
    let mn1 = mk
  end
  if mk > mx1
    let mx1 = mk
  end
  let k = k + 1
end
let k = 0
let s2 = 0
let mn2 = 99
let mx2 = 0
while k < 32
  let ts = 329e-9 + 4e-9*k
  meas tran mk find mval at=$&ts
  let s2 = s2 + mk
  if mk < mn2
    let mn2 = mk
  end
  if mk > mx2
    let mx2 = mk
  end
  let k = k + 1
end
let m_avg_nfrac0 = s1/48
let m_avg_nfrac2e17 = s2/32
echo "m_avg_nfrac0 = $&m_avg_nfrac0"
echo "m_min_nfrac0 = $&mn1"
echo "m_max_nfrac0 = $&mx1"
echo "m_avg_nfrac2e17 = $&m_avg_nfrac2e17"
echo "m_min_nfrac2e17 = $&mn2"
echo "m_max_nfrac2e17 = $&mx2"
.endc
.end
