pfd: phase-frequency detector on its real loads (bench pfd of signoff/alpcap.toml)
* `signoff sim signoff/alpcap.toml pfd --corner tt|ss|ff` (make pfd-tt, pfd-ss, pfd-ff). signoff
* supplies the models, temperature, vdd, rscale, cscale and cwire.
*
* Loads, as in spice/alpcap.sp: pump 1 (cp1), pump 2 (cp2), pump 3 (cp3) with their bias (bias.sp,
* IREF 10 uA through 1 Mohm, Ip code 16, pump-3 trims at mid-code 0x80), the filter (lf) and the window
* detector (wdet, W1 W0 = 00, its outputs on kit inverters standing for the logic's inputs). Lock
* mode (ACQ low), where pump 1's and pump 3's pulses must agree. VC and VZ start at a set point in
* the usable range (.ic with uic, vce below; default VDD/2) and the presets stay open (PREC, PREZ
* low), so that the pumps' switch channels sit where they sit in the loop: with PRE high the filter's
* switches tied VC and VZ to VMID, which the bias had not yet raised at k = 2 (VC 13 mV at 9 ns, tt),
* and the skews were read with the switches' channels at VSS (doc/failures/pfd-pair-skew-real-loads.md).
* The +-1 ns cycles move VC by at most about 30 mV (Cp: 1.3 mV a uA-ns; v_vc_end). The PFD has its own supply (Vddp)
* so that its power is read alone.
* REF: 250 MHz from the SoC, 30 ps edges through 100 ohm (as in the loop decks). DIV: the same edges
* and impedance, so that zero offset at the sources is zero offset at the pins. DIV's rising edge takes a set offset in each reference cycle (positive = DIV
* after REF: UP is the wider pulse); REF rises at 1 ns + k * 4 ns:
*   k = 0..2: 0 (k = 2: t_rst, pair skews, pulse heights)   3, 4: +5, -5 ps (dead zone)
*   5, 6: +-10   7, 8: +-100   9, 10: +-1000   11: 0 (power over k = 1, 2 and 11)
*   12: FUP high   13: FDN high   14: EN3 low, +100 ps   15: 0
* Pulses are found by their first crossings after a time td 0.2 ns before each cycle's REF edge, so
* the start-up from the operating point (doc/failures/pfd-op-half-state.md) does not shift them.
* Prints (ps unless named otherwise):
*   t_rst_ps, t_rst_dn_ps      UP's and DN's width at VDD/2 at zero offset (k = 2)
*   skew_<a>_<b>_rise_ps, _fall_ps   b's crossing of VDD/2 minus a's, for the pairs UP/UP3,
*                              UPB/UP3B, DN/DN3, DNB/DN3B (pump 1's pulse against pump 3's), k = 2
*   skew_max_ps                the largest magnitude of those eight
*   skew_up_upb_ps, skew_dn_dnb_ps  a complement's crossing against its true output (rise vs fall)
*   height_min                 the lowest peak of UP, DN, UP3, DN3 at zero offset, over VDD
*   net_p5_ps .. net_m1000_ps  UP width minus DN width at each offset (no dead zone: net_p5 ~ +5)
*   p_pfd_uw                   the PFD's own supply power at zero offset (uW)
*   force_ok, en3_ok           1 when FUP/FDN hold UP/UP3 (DN/DN3) high and EN3 low holds UP3, DN3
*                              low while UP, DN still pulse
*   v_vc, v_vz                 VC and VZ at REF's edge of k = 2 (V): where the skews were read
*   v_vc_end, v_vz_end         VC and VZ at 63.9 ns (V): still in the usable range
*   t_end_ns                   the run's last time point (must be 64)

* --- supplies: PFD alone on Vddp, the loads on Vdd; both ramp up over the first 200 ps and the run
* starts from zero (uic): the PFD's keepers and reset loop give ngspice's operating point more than
* one solution to miss (doc/failures/pfd-op-half-state.md), and a power-up is what the SoC gives.
Vddp vddp 0 PWL(0 0 200p {vdd})
Vdd vdd 0 PWL(0 0 200p {vdd})

* --- REF and DIV
Vrefs refs 0 PULSE(0 {vdd} 1n 30p 30p 1.97n 4n)
Rref refs ref {100*rscale}
Vdivs divs 0 PWL(0 0
+ {1n+0*4n} 0 {1n+0*4n+30p} {vdd} {3n+0*4n} {vdd} {3n+0*4n+30p} 0
+ {1n+1*4n} 0 {1n+1*4n+30p} {vdd} {3n+1*4n} {vdd} {3n+1*4n+30p} 0
+ {1n+2*4n} 0 {1n+2*4n+30p} {vdd} {3n+2*4n} {vdd} {3n+2*4n+30p} 0
+ {1n+3*4n+5p} 0 {1n+3*4n+5p+30p} {vdd} {3n+3*4n} {vdd} {3n+3*4n+30p} 0
+ {1n+4*4n-5p} 0 {1n+4*4n-5p+30p} {vdd} {3n+4*4n} {vdd} {3n+4*4n+30p} 0
+ {1n+5*4n+10p} 0 {1n+5*4n+10p+30p} {vdd} {3n+5*4n} {vdd} {3n+5*4n+30p} 0
+ {1n+6*4n-10p} 0 {1n+6*4n-10p+30p} {vdd} {3n+6*4n} {vdd} {3n+6*4n+30p} 0
+ {1n+7*4n+100p} 0 {1n+7*4n+100p+30p} {vdd} {3n+7*4n} {vdd} {3n+7*4n+30p} 0
+ {1n+8*4n-100p} 0 {1n+8*4n-100p+30p} {vdd} {3n+8*4n} {vdd} {3n+8*4n+30p} 0
+ {1n+9*4n+1000p} 0 {1n+9*4n+1000p+30p} {vdd} {3.5n+9*4n} {vdd} {3.5n+9*4n+30p} 0
+ {1n+10*4n-1000p} 0 {1n+10*4n-1000p+30p} {vdd} {3n+10*4n} {vdd} {3n+10*4n+30p} 0
+ {1n+11*4n} 0 {1n+11*4n+30p} {vdd} {3n+11*4n} {vdd} {3n+11*4n+30p} 0
+ {1n+12*4n} 0 {1n+12*4n+30p} {vdd} {3n+12*4n} {vdd} {3n+12*4n+30p} 0
+ {1n+13*4n} 0 {1n+13*4n+30p} {vdd} {3n+13*4n} {vdd} {3n+13*4n+30p} 0
+ {1n+14*4n+100p} 0 {1n+14*4n+100p+30p} {vdd} {3n+14*4n} {vdd} {3n+14*4n+30p} 0
+ {1n+15*4n} 0 {1n+15*4n+30p} {vdd} {3n+15*4n} {vdd} {3n+15*4n+30p} 0)
Rdiv divs div {100*rscale}

* --- controls from the logic, through 200 ohm: FUP high in cycle 12, FDN in 13, EN3 low in 14
Vfup fups 0 PWL(0 0 48.5n 0 48.52n {vdd} 51.5n {vdd} 51.52n 0)
Rfup fups fup {200*rscale}
Vfdn fdns 0 PWL(0 0 52.5n 0 52.52n {vdd} 55.5n {vdd} 55.52n 0)
Rfdn fdns fdn {200*rscale}
Ven3 en3s 0 PWL(0 0 200p {vdd} 56.5n {vdd} 56.52n 0 59.5n 0 59.52n {vdd})
Ren3 en3s en3 {200*rscale}

* --- the block
Xpfd ref div fup fdn en3 up upb dn dnb up3 up3b dn3 dn3b vddp 0 pfd

* --- its real loads (ports as in spice/alpcap.sp)
xcp1 up upb dn dnb 0 vbp vbn vbpc vbnc vc vdd 0 cp1
xcp2 up upb dn dnb 0 vbp2 vbn2 vz dz vdd 0 cp2
xcp3 up3 up3b dn3 dn3b en3 vbp3 vbn3 vbpc vbnc vz dz vdd 0 cp3
xlf vc vz 0 0 vmid 0 lf
* vce = 0, 0.5, 1 puts VC = VZ at 0.2 V, VDD/2, VDD - 0.2 V, the usable range's ends (architecture:
* "Frequency plan"); `--at vce=0` (or 1) for an end.
.param vce=0.5
.ic v(vc)={0.2+vce*(vdd-0.4)} v(vz)={0.2+vce*(vdd-0.4)}
xbias iref vdd 0 0 0 0 vdd 0 0 0 0 0 0 0 vdd 0 0 0 0 0 0 0 vdd 0 0 0 0 0 0 0 0 vdd
+ vbp vbn vbpc vbnc vbp2 vbn2 vbp3 vbn3 vmid vmidp vmidn vz vdd 0 bias
xwdet up dn ref 0 0 win_n win_w early vdd 0 wdet
xin 0 vdd win_n win_n_l INVx1_ASAP7_75t_R
xiw 0 vdd win_w win_w_l INVx1_ASAP7_75t_R
xie 0 vdd early early_l INVx1_ASAP7_75t_R
Virefs irefs 0 10.3
Riref irefs iref 1meg
* codes and modes as the logic would hold them, tied to the rails in the instance lines above: ACQ
* low, PREC and PREZ low, W1 W0 = 00, Ip code 16 (P4), pump-3 source and sink trims at mid-code 0x80 (TS7,
* TZ7); 0 V tie sources in their place stopped the ff run (doc/failures/pfd-bench-timestep.md)

.options abstol=1e-10
.tran 1p 64n 0 1p uic
.control
run
let t_end_ns = time[length(time)-1]*1e9
echo t_end_ns = $&t_end_ns
let vh = v(vddp)[length(time)-1]/2
* --- t_rst and pulse heights at zero offset (k = 2, REF at 9 ns)
meas tran upw2 TRIG v(up) val=$&vh td=8.8n rise=1 TARG v(up) val=$&vh td=8.8n fall=1
meas tran dnw2 TRIG v(dn) val=$&vh td=8.8n rise=1 TARG v(dn) val=$&vh td=8.8n fall=1
let t_rst_ps = upw2*1e12
let t_rst_dn_ps = dnw2*1e12
echo t_rst_ps = $&t_rst_ps
echo t_rst_dn_ps = $&t_rst_dn_ps
meas tran hup max v(up) from=8.8n to=9.6n
meas tran hdn max v(dn) from=8.8n to=9.6n
meas tran hup3 max v(up3) from=8.8n to=9.6n
meas tran hdn3 max v(dn3) from=8.8n to=9.6n
let height_min = hup
if hdn lt height_min
  let height_min = hdn
end
if hup3 lt height_min
  let height_min = hup3
end
if hdn3 lt height_min
  let height_min = hdn3
end
let height_min = height_min/(2*vh)
echo height_min = $&height_min
* --- pump 1's pulses against pump 3's (k = 2)
meas tran s1 TRIG v(up) val=$&vh td=8.8n rise=1 TARG v(up3) val=$&vh td=8.8n rise=1
meas tran s2 TRIG v(up) val=$&vh td=8.8n fall=1 TARG v(up3) val=$&vh td=8.8n fall=1
meas tran s3 TRIG v(upb) val=$&vh td=8.8n fall=1 TARG v(up3b) val=$&vh td=8.8n fall=1
meas tran s4 TRIG v(upb) val=$&vh td=8.8n rise=1 TARG v(up3b) val=$&vh td=8.8n rise=1
meas tran s5 TRIG v(dn) val=$&vh td=8.8n rise=1 TARG v(dn3) val=$&vh td=8.8n rise=1
meas tran s6 TRIG v(dn) val=$&vh td=8.8n fall=1 TARG v(dn3) val=$&vh td=8.8n fall=1
meas tran s7 TRIG v(dnb) val=$&vh td=8.8n fall=1 TARG v(dn3b) val=$&vh td=8.8n fall=1
meas tran s8 TRIG v(dnb) val=$&vh td=8.8n rise=1 TARG v(dn3b) val=$&vh td=8.8n rise=1
let skew_up_up3_rise_ps = s1*1e12
let skew_up_up3_fall_ps = s2*1e12
let skew_upb_up3b_fall_ps = s3*1e12
let skew_upb_up3b_rise_ps = s4*1e12
let skew_dn_dn3_rise_ps = s5*1e12
let skew_dn_dn3_fall_ps = s6*1e12
let skew_dnb_dn3b_fall_ps = s7*1e12
let skew_dnb_dn3b_rise_ps = s8*1e12
echo skew_up_up3_rise_ps = $&skew_up_up3_rise_ps
echo skew_up_up3_fall_ps = $&skew_up_up3_fall_ps
echo skew_upb_up3b_fall_ps = $&skew_upb_up3b_fall_ps
echo skew_upb_up3b_rise_ps = $&skew_upb_up3b_rise_ps
echo skew_dn_dn3_rise_ps = $&skew_dn_dn3_rise_ps
echo skew_dn_dn3_fall_ps = $&skew_dn_dn3_fall_ps
echo skew_dnb_dn3b_fall_ps = $&skew_dnb_dn3b_fall_ps
echo skew_dnb_dn3b_rise_ps = $&skew_dnb_dn3b_rise_ps
let sk = abs(vector(8))
let sk[0] = abs(s1)
let sk[1] = abs(s2)
let sk[2] = abs(s3)
let sk[3] = abs(s4)
let sk[4] = abs(s5)
let sk[5] = abs(s6)
let sk[6] = abs(s7)
let sk[7] = abs(s8)
let skew_max_ps = vecmax(sk)*1e12
echo skew_max_ps = $&skew_max_ps
meas tran c1 TRIG v(up) val=$&vh td=8.8n rise=1 TARG v(upb) val=$&vh td=8.8n fall=1
meas tran c2 TRIG v(dn) val=$&vh td=8.8n rise=1 TARG v(dnb) val=$&vh td=8.8n fall=1
let skew_up_upb_ps = c1*1e12
let skew_dn_dnb_ps = c2*1e12
echo skew_up_upb_ps = $&skew_up_upb_ps
echo skew_dn_dnb_ps = $&skew_dn_dnb_ps
meas tran v_vc find v(vc) at=8.99n
meas tran v_vz find v(vz) at=8.99n
echo v_vc = $&v_vc
echo v_vz = $&v_vz
meas tran v_vc_end find v(vc) at=63.9n
meas tran v_vz_end find v(vz) at=63.9n
echo v_vc_end = $&v_vc_end
echo v_vz_end = $&v_vz_end
* --- net pulse (UP width minus DN width) at each offset
meas tran u3 TRIG v(up) val=$&vh td=12.8n rise=1 TARG v(up) val=$&vh td=12.8n fall=1
meas tran d3 TRIG v(dn) val=$&vh td=12.8n rise=1 TARG v(dn) val=$&vh td=12.8n fall=1
let net_p5_ps = (u3 - d3)*1e12
echo net_p5_ps = $&net_p5_ps
meas tran u4 TRIG v(up) val=$&vh td=16.8n rise=1 TARG v(up) val=$&vh td=16.8n fall=1
meas tran d4 TRIG v(dn) val=$&vh td=16.8n rise=1 TARG v(dn) val=$&vh td=16.8n fall=1
let net_m5_ps = (u4 - d4)*1e12
echo net_m5_ps = $&net_m5_ps
meas tran u5 TRIG v(up) val=$&vh td=20.8n rise=1 TARG v(up) val=$&vh td=20.8n fall=1
meas tran d5 TRIG v(dn) val=$&vh td=20.8n rise=1 TARG v(dn) val=$&vh td=20.8n fall=1
let net_p10_ps = (u5 - d5)*1e12
echo net_p10_ps = $&net_p10_ps
meas tran u6 TRIG v(up) val=$&vh td=24.8n rise=1 TARG v(up) val=$&vh td=24.8n fall=1
meas tran d6 TRIG v(dn) val=$&vh td=24.8n rise=1 TARG v(dn) val=$&vh td=24.8n fall=1
let net_m10_ps = (u6 - d6)*1e12
echo net_m10_ps = $&net_m10_ps
meas tran u7 TRIG v(up) val=$&vh td=28.8n rise=1 TARG v(up) val=$&vh td=28.8n fall=1
meas tran d7 TRIG v(dn) val=$&vh td=28.8n rise=1 TARG v(dn) val=$&vh td=28.8n fall=1
let net_p100_ps = (u7 - d7)*1e12
echo net_p100_ps = $&net_p100_ps
meas tran u8 TRIG v(up) val=$&vh td=32.8n rise=1 TARG v(up) val=$&vh td=32.8n fall=1
meas tran d8 TRIG v(dn) val=$&vh td=32.8n rise=1 TARG v(dn) val=$&vh td=32.8n fall=1
let net_m100_ps = (u8 - d8)*1e12
echo net_m100_ps = $&net_m100_ps
meas tran u9 TRIG v(up) val=$&vh td=36.8n rise=1 TARG v(up) val=$&vh td=36.8n fall=1
meas tran d9 TRIG v(dn) val=$&vh td=36.8n rise=1 TARG v(dn) val=$&vh td=36.8n fall=1
let net_p1000_ps = (u9 - d9)*1e12
echo net_p1000_ps = $&net_p1000_ps
meas tran u10 TRIG v(up) val=$&vh td=39.8n rise=1 TARG v(up) val=$&vh td=39.8n fall=1
meas tran d10 TRIG v(dn) val=$&vh td=39.8n rise=1 TARG v(dn) val=$&vh td=39.8n fall=1
let net_m1000_ps = (u10 - d10)*1e12
echo net_m1000_ps = $&net_m1000_ps
* --- power of the PFD alone at zero offset: cycles 1, 2 (5..13 ns)
meas tran ip avg i(vddp) from=5n to=13n
let p_pfd_uw = -ip*2*vh*1e6
echo p_pfd_uw = $&p_pfd_uw
* --- forces (cycles 12, 13) and EN3 low (cycle 14)
meas tran fa min v(up) from=48.7n to=51.4n
meas tran fb min v(up3) from=48.7n to=51.4n
meas tran fc max v(dn) from=50n to=51.4n
meas tran fd min v(dn) from=52.7n to=55.4n
meas tran fe min v(dn3) from=52.7n to=55.4n
meas tran fg max v(up) from=54n to=55.4n
let force_ok = (fa gt 1.8*vh) * (fb gt 1.8*vh) * (fc lt 0.2*vh) * (fd gt 1.8*vh) * (fe gt 1.8*vh) * (fg lt 0.2*vh)
echo force_ok = $&force_ok
meas tran ea max v(up3) from=56.7n to=59.4n
meas tran eb max v(dn3) from=56.7n to=59.4n
meas tran ec min v(up3b) from=56.7n to=59.4n
meas tran ed max v(up) from=56.7n to=59.4n
let en3_ok = (ea lt 0.2*vh) * (eb lt 0.2*vh) * (ec gt 1.8*vh) * (ed gt 1.8*vh)
echo en3_ok = $&en3_ok
meas tran u14 TRIG v(up) val=$&vh td=56.8n rise=1 TARG v(up) val=$&vh td=56.8n fall=1
meas tran d14 TRIG v(dn) val=$&vh td=56.8n rise=1 TARG v(dn) val=$&vh td=56.8n fall=1
let net_en3lo_p100_ps = (u14 - d14)*1e12
echo net_en3lo_p100_ps = $&net_en3lo_p100_ps
.endc
.end
