pfd_skew_late: the pair skews of benches/sizing/pfd_skew.sp read at k = 25, with the pumps at current (sizing check)
* `signoff sim signoff/alpcap.toml pfd_skew_late --corner tt|ss|ff` (make pfd-skew-late-tt, ...).
* benches/pfd.sp and pfd_skew.sp read the skews at k = 2 (REF at 9 ns), where the bias has not yet
* come up from the supply ramp (VMID 24 mV at 9 ns, tt; doc/failures/bias-start-settling.md): the
* pumps' switches carry little current and their sources sit where the idle legs leave them. Here the
* same circuit runs on to k = 25 (REF at 101 ns), with DIV's edges equal to REF's in every cycle (zero
* offset), so the skews are read with the legs near their currents. No row uses it.
* Prints what pfd_skew.sp prints, at k = 25, with k1_skew_max_ps read at k = 24 (REF at 97 ns), and
* v_vmid (V, at 100.99 ns: the bias is up when it is near VDD/2); t_end_ns (must be 101.4).

* --- supplies: PFD alone on Vddp, the loads on Vdd; both ramp up over the first 200 ps and the run
* starts from zero (uic): the PFD's keepers and reset loop give ngspice's operating point more than
* one solution to miss (doc/failures/pfd-op-half-state.md), and a power-up is what the SoC gives.
Vddp vddp 0 PWL(0 0 200p {vdd})
Vdd vdd 0 PWL(0 0 200p {vdd})

* --- REF and DIV
Vrefs refs 0 PULSE(0 {vdd} 1n 30p 30p 1.97n 4n)
Rref refs ref {100*rscale}
Vdivs divs 0 PULSE(0 {vdd} 1n 30p 30p 1.97n 4n)
Rdiv divs div {100*rscale}

* --- controls from the logic, through 200 ohm: FUP, FDN low and EN3 high throughout (no forces)
Vfup fups 0 PWL(0 0 101.4n 0)
Rfup fups fup {200*rscale}
Vfdn fdns 0 PWL(0 0 101.4n 0)
Rfdn fdns fdn {200*rscale}
Ven3 en3s 0 PWL(0 0 200p {vdd})
Ren3 en3s en3 {200*rscale}

* --- the block
Xpfd ref div fup fdn en3 up upb dn dnb up3 up3b dn3 dn3b vddp 0 pfd

* --- its real loads (ports as in spice/alpcap.sp)
xcp1 up upb dn dnb 0 vbp vbn vbpc vbnc vc vdd 0 cp1
xcp2 up upb dn dnb 0 vbp2 vbn2 vz dz vdd 0 cp2
xcp3 up3 up3b dn3 dn3b en3 vbp3 vbn3 vbpc vbnc vz dz vdd 0 cp3
xlf vc vz 0 0 vmid 0 lf
* VC and VZ start at the point under test (.ic with uic) and the presets stay open (PREC, PREZ low),
* so that the filter holds them there: Cp alone moves 1.3 mV a uA-ns, and the pumps fire equal
* pulses. vce = 0, 0.5, 1 puts VC = VZ at 0.2 V, VDD/2, VDD - 0.2 V, the usable range's ends
* (architecture: "Frequency plan"); run with --at vce=0 (or 1); default VDD/2.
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
* low, PREC and PREZ low (here), W1 W0 = 00, Ip code 16 (P4), pump-3 source and sink trims at mid-code 0x80 (TS7,
* TZ7); 0 V tie sources in their place stopped the ff run (doc/failures/pfd-bench-timestep.md)

.options abstol=1e-10
.tran 1p 101.4n 0 1p uic
.control
run
let t_end_ns = time[length(time)-1]*1e9
echo t_end_ns = $&t_end_ns
let vh = v(vddp)[length(time)-1]/2
* --- t_rst and pulse heights at k = 25 (REF at 101 ns)
meas tran upw2 TRIG v(up) val=$&vh td=100.8n rise=1 TARG v(up) val=$&vh td=100.8n fall=1
meas tran dnw2 TRIG v(dn) val=$&vh td=100.8n rise=1 TARG v(dn) val=$&vh td=100.8n fall=1
let t_rst_ps = upw2*1e12
let t_rst_dn_ps = dnw2*1e12
echo t_rst_ps = $&t_rst_ps
echo t_rst_dn_ps = $&t_rst_dn_ps
meas tran hup max v(up) from=100.8n to=101.4n
meas tran hdn max v(dn) from=100.8n to=101.4n
meas tran hup3 max v(up3) from=100.8n to=101.4n
meas tran hdn3 max v(dn3) from=100.8n to=101.4n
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
* --- pump 1's pulses against pump 3's, k = 1
let sk = abs(vector(8))
meas tran s1k1 TRIG v(up) val=$&vh td=96.8n rise=1 TARG v(up3) val=$&vh td=96.8n rise=1
let sk[0] = abs(s1k1)
meas tran s2k1 TRIG v(up) val=$&vh td=96.8n fall=1 TARG v(up3) val=$&vh td=96.8n fall=1
let sk[1] = abs(s2k1)
meas tran s3k1 TRIG v(upb) val=$&vh td=96.8n fall=1 TARG v(up3b) val=$&vh td=96.8n fall=1
let sk[2] = abs(s3k1)
meas tran s4k1 TRIG v(upb) val=$&vh td=96.8n rise=1 TARG v(up3b) val=$&vh td=96.8n rise=1
let sk[3] = abs(s4k1)
meas tran s5k1 TRIG v(dn) val=$&vh td=96.8n rise=1 TARG v(dn3) val=$&vh td=96.8n rise=1
let sk[4] = abs(s5k1)
meas tran s6k1 TRIG v(dn) val=$&vh td=96.8n fall=1 TARG v(dn3) val=$&vh td=96.8n fall=1
let sk[5] = abs(s6k1)
meas tran s7k1 TRIG v(dnb) val=$&vh td=96.8n fall=1 TARG v(dn3b) val=$&vh td=96.8n fall=1
let sk[6] = abs(s7k1)
meas tran s8k1 TRIG v(dnb) val=$&vh td=96.8n rise=1 TARG v(dn3b) val=$&vh td=96.8n rise=1
let sk[7] = abs(s8k1)
let k1_skew_max_ps = vecmax(sk)*1e12
echo k1_skew_max_ps = $&k1_skew_max_ps
* --- pump 1's pulses against pump 3's, k = 25
let sk = abs(vector(8))
meas tran s1k2 TRIG v(up) val=$&vh td=100.8n rise=1 TARG v(up3) val=$&vh td=100.8n rise=1
let sk[0] = abs(s1k2)
let skew_up_up3_rise_ps = s1k2*1e12
echo skew_up_up3_rise_ps = $&skew_up_up3_rise_ps
meas tran s2k2 TRIG v(up) val=$&vh td=100.8n fall=1 TARG v(up3) val=$&vh td=100.8n fall=1
let sk[1] = abs(s2k2)
let skew_up_up3_fall_ps = s2k2*1e12
echo skew_up_up3_fall_ps = $&skew_up_up3_fall_ps
meas tran s3k2 TRIG v(upb) val=$&vh td=100.8n fall=1 TARG v(up3b) val=$&vh td=100.8n fall=1
let sk[2] = abs(s3k2)
let skew_upb_up3b_fall_ps = s3k2*1e12
echo skew_upb_up3b_fall_ps = $&skew_upb_up3b_fall_ps
meas tran s4k2 TRIG v(upb) val=$&vh td=100.8n rise=1 TARG v(up3b) val=$&vh td=100.8n rise=1
let sk[3] = abs(s4k2)
let skew_upb_up3b_rise_ps = s4k2*1e12
echo skew_upb_up3b_rise_ps = $&skew_upb_up3b_rise_ps
meas tran s5k2 TRIG v(dn) val=$&vh td=100.8n rise=1 TARG v(dn3) val=$&vh td=100.8n rise=1
let sk[4] = abs(s5k2)
let skew_dn_dn3_rise_ps = s5k2*1e12
echo skew_dn_dn3_rise_ps = $&skew_dn_dn3_rise_ps
meas tran s6k2 TRIG v(dn) val=$&vh td=100.8n fall=1 TARG v(dn3) val=$&vh td=100.8n fall=1
let sk[5] = abs(s6k2)
let skew_dn_dn3_fall_ps = s6k2*1e12
echo skew_dn_dn3_fall_ps = $&skew_dn_dn3_fall_ps
meas tran s7k2 TRIG v(dnb) val=$&vh td=100.8n fall=1 TARG v(dn3b) val=$&vh td=100.8n fall=1
let sk[6] = abs(s7k2)
let skew_dnb_dn3b_fall_ps = s7k2*1e12
echo skew_dnb_dn3b_fall_ps = $&skew_dnb_dn3b_fall_ps
meas tran s8k2 TRIG v(dnb) val=$&vh td=100.8n rise=1 TARG v(dn3b) val=$&vh td=100.8n rise=1
let sk[7] = abs(s8k2)
let skew_dnb_dn3b_rise_ps = s8k2*1e12
echo skew_dnb_dn3b_rise_ps = $&skew_dnb_dn3b_rise_ps
let skew_max_ps = vecmax(sk)*1e12
echo skew_max_ps = $&skew_max_ps
meas tran c1 TRIG v(up) val=$&vh td=100.8n rise=1 TARG v(upb) val=$&vh td=100.8n fall=1
meas tran c2 TRIG v(dn) val=$&vh td=100.8n rise=1 TARG v(dnb) val=$&vh td=100.8n fall=1
let skew_up_upb_ps = c1*1e12
let skew_dn_dnb_ps = c2*1e12
echo skew_up_upb_ps = $&skew_up_upb_ps
echo skew_dn_dnb_ps = $&skew_dn_dnb_ps
* --- where the stand-ins' and the switches' channels sit, at REF's edge of k = 25 (V)
meas tran v_vmd find v(xpfd.vmd) at=100.99n
meas tran v_vc find v(vc) at=100.99n
meas tran v_vmid find v(vmid) at=100.99n
echo v_vmid = $&v_vmid
meas tran v_vz find v(vz) at=100.99n
meas tran v_dz find v(dz) at=100.99n
echo v_vmd = $&v_vmd
echo v_vc = $&v_vc
echo v_vz = $&v_vz
echo v_dz = $&v_dz
.endc
.end
