charge: the pumps' net current into the filter at zero phase error, settled, before the fine trim (review F3, G3, G4)
* `signoff sim signoff/alpcap.toml charge --corner tt|ss|ff --at vcx=0.2` (or 0.35, or --at top=1 for
* the usable top, VDD - 0.2 V): make charge-CORNER-lo, -mid, -top; VC = VZ at that voltage.
*
* The circuit: the PFD (spice/pfd.sp) on its real loads: pumps 1, 2 and 3 (cp1, cp2, cp3) and the window
* detector (wdet) on UP and DN as in the loop, the bias block at Ip code 16, both pump-3 trims at
* mid-code 0x80 and the fine trim at its zero code 256. REF and DIV come aligned from equal sources
* (250 MHz, 30 ps edges) through equal 100 ohm source impedances, so the PFD fires both pulses for
* t_rst each cycle: zero phase error. Every pump output is held by its own source at vcx (VC for pump 1,
* VZ for pump 2, pump 3 and the bias block's fine-trim pin), so each pump's current is metered alone
* and no pump's charge reaches another's node (in the loop the filter would); the pumps share only
* the PFD's outputs and the bias block, as in the loop.
*
* Time line (settled, doc/failures/bias-start-settling.md: from power-up the legs still move between
* 100 and 200 ns):
*   0 .. 200 ps        both supplies and the held VC, VZ ramp from 0 (power-up; uic)
*   0 .. tq = 300 ns   REF and DIV held low: the bias, the servos and the dump buffers settle with no
*                      switching (cheap time steps)
*   tq ..              REF and DIV run; ACQ low (lock mode: pump 1's small leg and pump 3 fire; pump 1's
*                      large leg and pump 2 are held still with their bias removed)
*   tq + 40 .. 120 ns  lock windows L1..L4, 20 ns (5 REF cycles) each
*   tq + 122 ns        ACQ rises (acquisition: all legs fire)
*   tq + 160 .. 240 ns acquisition windows A1..A4, 20 ns each; the run ends at tq + 240 ns
* Each window's figures are printed; the spread (largest minus least over the four windows) shows
* whether the run has settled. tq is fixed (the control section reads 300 ns).
*
* Solver (doc/failures/charge-ff-timestep.md): the first cut of this bench stopped at ff at REF's
* first edge ("timestep too small", node ref): it started from uic with VDD already at full value and
* REF's first edge at 3.4 ns, while every node was still slewing from 0 V, on a 5 ps largest step. Now
* the supplies ramp, REF waits until the circuit is at rest, abstol = 1e-10 as in the loop decks,
* chgtol = 1e-16 (as the settle and cycles decks), one breakpoint source with a corner every 4 ps over
* the power-up and nine that hold the step at or below 4 ps from 20 ps before each REF edge (rising and
* falling) to 120 ps after it (ngspice takes a small first-order step after each corner of a source);
* elsewhere the step may grow to 20 ps.
*
* Figures (nA: + = into the filter node the pump drives; ps; uA):
*   lock (ACQ low), mean over L1..L4, and per window (suffix _w1.._w4):
*     net_lock_na          p1 + p2 + p3 + fine: the pumps' net current at zero phase error before the
*                          fine trim (the fine trim at its zero code: fine_lock_na is its residue)
*     p1_lock_na           pump 1 (small leg alone: the large leg is still) into VC
*     p2_lock_na           pump 2 (switches open, bias removed) into VZ
*     p3_lock_na           pump 3 into VZ;   fine_lock_na  the bias block's fine-trim pin into VZ
*     net_lock_spread_na   largest minus least of the four windows' net
*     spe_lock_ps          static phase error this net current asks for in lock: net x 4 ns / (Iup1 - Idn3)
*                          (architecture, "Static phase error"), with Iup1 and Idn3 this run's legs
*   acquisition (ACQ high), mean over A1..A4 and per window:
*     net_acq_na, p1_acq_na (pump 1's small and large legs together), p2_acq_na, p3_acq_na, fine_acq_na,
*     net_acq_spread_na
*     p1l_acq_na           pump 1's large leg alone, from its own switches' channel charge (below)
*     p1s_acq_na           pump 1's small leg alone, the same way
*   each leg's charge per pulse, as an equivalent width (review G4; lock windows, mean over L1..L4):
*     the channel current (BSIM-CMG's ids) of each output switch, integrated over whole REF cycles, is
*     the charge that leg gives its output each pulse (the switch's gate-coupled charge nets to zero
*     over a cycle); divided by the leg's current (its source device's ids, averaged over the same
*     cycles: the source always conducts, into the output or the dump), it is the width of an ideal
*     pulse of the leg's current that gives the same charge:
*     w_up1_ps   pump 1's UP leg (PMOS switch NPU on UPB)    w_up3_ps  pump 3's UP3 leg (NMOS NNU on UP3)
*     w_dn1_ps   pump 1's DN leg (NMOS switch NNU on DN)     w_dn3_ps  pump 3's DN3 leg (PMOS NPU on DN3B)
*     dw_up_ps = w_up3 - w_up1, dw_dn_ps = w_dn3 - w_dn1 (limit +-0.5 ps, architecture "Pulse
*     alignment"), dw_max_ps the larger magnitude; per window dw_up_ps_wK, dw_dn_ps_wK
*     iup1_ua, idn1_ua, iup3_ua, idn3_ua   the four legs' currents (lock windows)
*     p1_ids_lock_na       pump 1's net from its switches' channel charge: agrees with p1_lock_na when
*                          the meter and the ids reading agree (a check of the method)
*   rest_pp_gu_mv, _gd_mv, _gn_mv, _gp_mv   peak-to-peak swing of the four servo gates (pump 1's GU, GD,
*                         pump 3's GN, GP) over the last 50 ns before REF starts: a servo that oscillates
*                         at rest shows here (doc/failures/cp3-servo-oscillation.md)
*   vc_v                  VC (= VZ) held in the run (V)
*   t_end_ns              the run's last time point (must be tq + 240 ns = 540 ns)

.include ../spice/pfd.sp
.include ../spice/cp1.sp
.include ../spice/cp2.sp
.include ../spice/cp3.sp
.include ../spice/bias.sp
.include ../spice/wdet.sp

.param vcx=0.35 top=0 tq=300n
* top = 1 holds VC and VZ at the usable top, VDD - 0.2 V, whatever vcx
.param vcxv={vcx} topv={top}
.param vcv={topv > 0 ? vdd-0.2 : vcxv}
.param tacq={tq+122n}

* --- supplies and held outputs, ramped from 0 over 200 ps
Vdd   VDD 0 PWL(0 0 200p {vdd})
Vo1   o1  0 PWL(0 0 200p {vcv})
Vo2   o2  0 PWL(0 0 200p {vcv})
Vo3   o3  0 PWL(0 0 200p {vcv})
Vo4   o4  0 PWL(0 0 200p {vcv})
* cp3's dump buffer holds DZ (shared with pump 2's dumps)

* --- REF and DIV: equal sources and impedances, first rising edge at tq
Vrefs refs 0 PULSE(0 {vdd} {tq} 30p 30p 1.97n 4n)
Rref  refs REF {100*rscale}
Vdivs divs 0 PULSE(0 {vdd} {tq} 30p 30p 1.97n 4n)
Rdiv  divs DIV {100*rscale}
* --- ACQ from the logic through 200 ohm: low in lock, high from tacq
Vacqs acqs 0 PWL(0 0 {tacq} 0 {tacq+20p} {vdd})
Racq  acqs ACQ {200*rscale}
Virefs irefs 0 10.3
Riref irefs IREF 1meg

* --- breakpoint source for the power-up: a corner every 4 ps until 240 ps (with the supplies' ramp on
* larger steps the run stopped near VDD/2, "trouble with node ref", at tt and ff)
Vbr0 br0 0 PWL(0p 0 4p 0.1 8p 0 12p 0.1 16p 0 20p 0.1 24p 0 28p 0.1 32p 0 36p 0.1
+ 40p 0 44p 0.1 48p 0 52p 0.1 56p 0 60p 0.1 64p 0 68p 0.1 72p 0 76p 0.1
+ 80p 0 84p 0.1 88p 0 92p 0.1 96p 0 100p 0.1 104p 0 108p 0.1 112p 0 116p 0.1
+ 120p 0 124p 0.1 128p 0 132p 0.1 136p 0 140p 0.1 144p 0 148p 0.1 152p 0 156p 0.1
+ 160p 0 164p 0.1 168p 0 172p 0.1 176p 0 180p 0.1 184p 0 188p 0.1 192p 0 196p 0.1
+ 200p 0 204p 0.1 208p 0 212p 0.1 216p 0 220p 0.1 224p 0 228p 0.1 232p 0 236p 0.1
+ 240p 0)
Rbr0 br0 0 1k
* --- breakpoint sources (drive only their own resistors): corners every 4 ps from -20 to +120 ps around
* each REF edge, rising and falling
Vbk1 bk1 0 PULSE(0 0.1 {tq-20p} 4p 4p 4p 2n)
Rbk1 bk1 0 1k
Vbk2 bk2 0 PULSE(0 0.1 {tq-4p} 4p 4p 4p 2n)
Rbk2 bk2 0 1k
Vbk3 bk3 0 PULSE(0 0.1 {tq+12p} 4p 4p 4p 2n)
Rbk3 bk3 0 1k
Vbk4 bk4 0 PULSE(0 0.1 {tq+28p} 4p 4p 4p 2n)
Rbk4 bk4 0 1k
Vbk5 bk5 0 PULSE(0 0.1 {tq+44p} 4p 4p 4p 2n)
Rbk5 bk5 0 1k
Vbk6 bk6 0 PULSE(0 0.1 {tq+60p} 4p 4p 4p 2n)
Rbk6 bk6 0 1k
Vbk7 bk7 0 PULSE(0 0.1 {tq+76p} 4p 4p 4p 2n)
Rbk7 bk7 0 1k
Vbk8 bk8 0 PULSE(0 0.1 {tq+92p} 4p 4p 4p 2n)
Rbk8 bk8 0 1k
Vbk9 bk9 0 PULSE(0 0.1 {tq+108p} 4p 4p 4p 2n)
Rbk9 bk9 0 1k

* --- the blocks (ports as in spice/alpcap.sp); FUP = FDN = 0, EN3 = VDD tied in the instance line
xpfd  REF DIV 0 0 VDD UP UPB DN DNB UP3 UP3B DN3 DN3B VDD 0 pfd
xcp1  UP UPB DN DNB ACQ VBP VBN VBPC VBNC o1 VDD 0 cp1
xcp2  UP UPB DN DNB ACQ VBP2 VBN2 o2 DZ VDD 0 cp2
xcp3  UP3 UP3B DN3 DN3B VDD VBP3 VBN3 VBPC VBNC o3 DZ VDD 0 cp3
xwdet UP DN REF 0 0 WIN_N WIN_W EARLY VDD 0 wdet
* bias: EN = 1, P = 10000 (code 16), TS = TZ = 0x80, F = 256 (F8 = 1), its VZ pin on o4
xbias IREF VDD 0 0 0 0 VDD  0 0 0 0 0 0 0 VDD  0 0 0 0 0 0 0 VDD  0 0 0 0 0 0 0 0 VDD
+ VBP VBN VBPC VBNC VBP2 VBN2 VBP3 VBN3 VMID VMIDP VMIDN o4 VDD 0 bias

.options abstol=1e-10 chgtol=1e-16
.tran 1p {tq+240n} 0 20p uic

.control
save i(Vo1) i(Vo2) i(Vo3) i(Vo4)
+ @n.xcp1.nps[ids] @n.xcp1.npu[ids] @n.xcp1.nns[ids] @n.xcp1.nnu[ids]
+ @n.xcp1.npls[ids] @n.xcp1.nplu[ids] @n.xcp1.nnls[ids] @n.xcp1.nnlu[ids]
+ @n.xcp3.nps[ids] @n.xcp3.npu[ids] @n.xcp3.nns[ids] @n.xcp3.nnu[ids]
+ v(xcp1.gu) v(xcp1.gd) v(xcp3.gn) v(xcp3.gp) v(o1)
run
let tend = time[length(time)-1]
let vc_v = v(o1)[length(time)-1]
echo "vc_v = $&vc_v"
let t_end_ns = tend*1e9
echo "t_end_ns = $&t_end_ns"
* ngspice's i(V) is the current into the source's + terminal: the current a pump drives into its node
let i1 = i(Vo1)
let i2 = i(Vo2)
let i3 = i(Vo3)
let i4 = i(Vo4)
* channel currents, each as a magnitude (every switch conducts one way; an off switch sits at Vds near 0)
let aps1  = abs(@n.xcp1.nps[ids])
let apu1  = abs(@n.xcp1.npu[ids])
let ans1  = abs(@n.xcp1.nns[ids])
let anu1  = abs(@n.xcp1.nnu[ids])
let apls1 = abs(@n.xcp1.npls[ids])
let aplu1 = abs(@n.xcp1.nplu[ids])
let anls1 = abs(@n.xcp1.nnls[ids])
let anlu1 = abs(@n.xcp1.nnlu[ids])
let aps3  = abs(@n.xcp3.nps[ids])
let apu3  = abs(@n.xcp3.npu[ids])
let ans3  = abs(@n.xcp3.nns[ids])
let anu3  = abs(@n.xcp3.nnu[ids])
let tq = 300e-9
* ---- the four servo gates at rest (REF still, the last 50 ns before tq): peak to peak, mV ----
meas tran gmx max v(xcp1.gu) from=250n to=300n
meas tran gmn min v(xcp1.gu) from=250n to=300n
let rest_pp_gu_mv = (gmx - gmn)*1e3
echo "rest_pp_gu_mv = $&rest_pp_gu_mv"
meas tran gmx max v(xcp1.gd) from=250n to=300n
meas tran gmn min v(xcp1.gd) from=250n to=300n
let rest_pp_gd_mv = (gmx - gmn)*1e3
echo "rest_pp_gd_mv = $&rest_pp_gd_mv"
meas tran gmx max v(xcp3.gn) from=250n to=300n
meas tran gmn min v(xcp3.gn) from=250n to=300n
let rest_pp_gn_mv = (gmx - gmn)*1e3
echo "rest_pp_gn_mv = $&rest_pp_gn_mv"
meas tran gmx max v(xcp3.gp) from=250n to=300n
meas tran gmn min v(xcp3.gp) from=250n to=300n
let rest_pp_gp_mv = (gmx - gmn)*1e3
echo "rest_pp_gp_mv = $&rest_pp_gp_mv"
* ---- lock windows L1..L4 ----
let netw = vector(4)
let dwu = vector(4)
let dwd = vector(4)
let acc = vector(16)
let k = 0
while k < 4
  let ta = tq + 40e-9 + k*20e-9
  let tb = ta + 20e-9
  meas tran m1 avg i1 from=$&ta to=$&tb
  meas tran m2 avg i2 from=$&ta to=$&tb
  meas tran m3 avg i3 from=$&ta to=$&tb
  meas tran m4 avg i4 from=$&ta to=$&tb
  meas tran sps1 avg aps1 from=$&ta to=$&tb
  meas tran spu1 avg apu1 from=$&ta to=$&tb
  meas tran sns1 avg ans1 from=$&ta to=$&tb
  meas tran snu1 avg anu1 from=$&ta to=$&tb
  meas tran sps3 avg aps3 from=$&ta to=$&tb
  meas tran spu3 avg apu3 from=$&ta to=$&tb
  meas tran sns3 avg ans3 from=$&ta to=$&tb
  meas tran snu3 avg anu3 from=$&ta to=$&tb
  let kk = k + 1
  let nw = (m1 + m2 + m3 + m4)*1e9
  let netw[k] = nw
  let wu1 = 4e-9*spu1/sps1*1e12
  let wu3 = 4e-9*snu3/sns3*1e12
  let wd1 = 4e-9*snu1/sns1*1e12
  let wd3 = 4e-9*spu3/sps3*1e12
  let dwu[k] = wu3 - wu1
  let dwd[k] = wd3 - wd1
  let du = wu3 - wu1
  let dd = wd3 - wd1
  let p1w = m1*1e9
  let p3w = m3*1e9
  echo "net_lock_na_w$&kk = $&nw"
  echo "p1_lock_na_w$&kk = $&p1w"
  echo "p3_lock_na_w$&kk = $&p3w"
  echo "dw_up_ps_w$&kk = $&du"
  echo "dw_dn_ps_w$&kk = $&dd"
  let k = k + 1
end
let ta = tq + 40e-9
let tb = tq + 120e-9
meas tran m1 avg i1 from=$&ta to=$&tb
meas tran m2 avg i2 from=$&ta to=$&tb
meas tran m3 avg i3 from=$&ta to=$&tb
meas tran m4 avg i4 from=$&ta to=$&tb
meas tran sps1 avg aps1 from=$&ta to=$&tb
meas tran spu1 avg apu1 from=$&ta to=$&tb
meas tran sns1 avg ans1 from=$&ta to=$&tb
meas tran snu1 avg anu1 from=$&ta to=$&tb
meas tran sps3 avg aps3 from=$&ta to=$&tb
meas tran spu3 avg apu3 from=$&ta to=$&tb
meas tran sns3 avg ans3 from=$&ta to=$&tb
meas tran snu3 avg anu3 from=$&ta to=$&tb
let net_lock_na = (m1 + m2 + m3 + m4)*1e9
let p1_lock_na = m1*1e9
let p2_lock_na = m2*1e9
let p3_lock_na = m3*1e9
let fine_lock_na = m4*1e9
let net_lock_spread_na = vecmax(netw) - vecmin(netw)
let iup1_ua = sps1*1e6
let idn1_ua = sns1*1e6
let iup3_ua = sps3*1e6
let idn3_ua = sns3*1e6
let spe_lock_ps = net_lock_na*1e-9*4e-9/(sps1 - sns3)*1e12
let w_up1_ps = 4e-9*spu1/sps1*1e12
let w_up3_ps = 4e-9*snu3/sns3*1e12
let w_dn1_ps = 4e-9*snu1/sns1*1e12
let w_dn3_ps = 4e-9*spu3/sps3*1e12
let dw_up_ps = w_up3_ps - w_up1_ps
let dw_dn_ps = w_dn3_ps - w_dn1_ps
let dw_max_ps = (abs(dw_up_ps) gt abs(dw_dn_ps)) ? abs(dw_up_ps) : abs(dw_dn_ps)
let p1_ids_lock_na = (spu1 - snu1)*1e9
echo "net_lock_na = $&net_lock_na"
echo "p1_lock_na = $&p1_lock_na"
echo "p2_lock_na = $&p2_lock_na"
echo "p3_lock_na = $&p3_lock_na"
echo "fine_lock_na = $&fine_lock_na"
echo "net_lock_spread_na = $&net_lock_spread_na"
echo "spe_lock_ps = $&spe_lock_ps"
echo "iup1_ua = $&iup1_ua"
echo "idn1_ua = $&idn1_ua"
echo "iup3_ua = $&iup3_ua"
echo "idn3_ua = $&idn3_ua"
echo "w_up1_ps = $&w_up1_ps"
echo "w_up3_ps = $&w_up3_ps"
echo "w_dn1_ps = $&w_dn1_ps"
echo "w_dn3_ps = $&w_dn3_ps"
echo "dw_up_ps = $&dw_up_ps"
echo "dw_dn_ps = $&dw_dn_ps"
echo "dw_max_ps = $&dw_max_ps"
echo "p1_ids_lock_na = $&p1_ids_lock_na"
* ---- acquisition windows A1..A4 ----
let netw = vector(4)
let k = 0
while k < 4
  let ta = tq + 160e-9 + k*20e-9
  let tb = ta + 20e-9
  meas tran m1 avg i1 from=$&ta to=$&tb
  meas tran m2 avg i2 from=$&ta to=$&tb
  meas tran m3 avg i3 from=$&ta to=$&tb
  meas tran m4 avg i4 from=$&ta to=$&tb
  let kk = k + 1
  let nw = (m1 + m2 + m3 + m4)*1e9
  let netw[k] = nw
  let p1w = m1*1e9
  let p2w = m2*1e9
  let p3w = m3*1e9
  echo "net_acq_na_w$&kk = $&nw"
  echo "p1_acq_na_w$&kk = $&p1w"
  echo "p2_acq_na_w$&kk = $&p2w"
  echo "p3_acq_na_w$&kk = $&p3w"
  let k = k + 1
end
let ta = tq + 160e-9
let tb = tq + 240e-9
meas tran m1 avg i1 from=$&ta to=$&tb
meas tran m2 avg i2 from=$&ta to=$&tb
meas tran m3 avg i3 from=$&ta to=$&tb
meas tran m4 avg i4 from=$&ta to=$&tb
meas tran spu1 avg apu1 from=$&ta to=$&tb
meas tran snu1 avg anu1 from=$&ta to=$&tb
meas tran splu1 avg aplu1 from=$&ta to=$&tb
meas tran snlu1 avg anlu1 from=$&ta to=$&tb
let net_acq_na = (m1 + m2 + m3 + m4)*1e9
let p1_acq_na = m1*1e9
let p2_acq_na = m2*1e9
let p3_acq_na = m3*1e9
let fine_acq_na = m4*1e9
let net_acq_spread_na = vecmax(netw) - vecmin(netw)
let p1s_acq_na = (spu1 - snu1)*1e9
let p1l_acq_na = (splu1 - snlu1)*1e9
echo "net_acq_na = $&net_acq_na"
echo "p1_acq_na = $&p1_acq_na"
echo "p2_acq_na = $&p2_acq_na"
echo "p3_acq_na = $&p3_acq_na"
echo "fine_acq_na = $&fine_acq_na"
echo "net_acq_spread_na = $&net_acq_spread_na"
echo "p1s_acq_na = $&p1s_acq_na"
echo "p1l_acq_na = $&p1l_acq_na"
rusage totiter traniter tranpoints
.endc
.end
