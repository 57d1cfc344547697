charge_drift: bench charge's circuit held in lock for tcl after REF starts; pump 3's charge per window and its nodes (sizing deck)
* Diagnostic for doc/failures/cp-net-charge-pump1.md: where pump 3's net current at zero phase error
* drifts from window to window in bench charge. Same circuit and solver settings as benches/charge.sp
* (lock mode throughout); prints pump 1's and pump 3's net current over each 40 ns window from REF's
* start and the nodes that could carry a slow drift (DZ - VZ, the servo gates GN and GP, the sink and
* source legs' inner nodes, the trim masters VBP3 and VBN3) at each window's end.
.include ../../spice/pfd.sp
.include ../../spice/cp1.sp
.include ../../spice/cp2.sp
.include ../../spice/cp3.sp
.include ../../spice/bias.sp
.include ../../spice/wdet.sp

.param vcx=0.35 top=0 tq=300n tcl=600n
* top = 1 holds VC and VZ at the usable top, VDD - 0.2 V, whatever vcx
.param vcv={top > 0 ? vdd-0.2 : vcx}
.param tacq={tq+tcl+10n}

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
.tran 1p {tq+tcl} 0 20p uic

.control
save i(Vo1) i(Vo3) v(dz) v(o3) v(xcp3.gn) v(xcp3.gp) v(xcp3.nn) v(xcp3.pn) v(vbp3) v(vbn3) v(xcp1.gu) v(xcp1.gd) v(xcp1.dmp)
run
let tend = time[length(time)-1]
let t_end_ns = tend*1e9
echo "t_end_ns = $&t_end_ns"
let i1 = i(Vo1)
let i3 = i(Vo3)
let dzv = v(dz) - v(o3)
let tq = 300e-9
let k = 0
while k < 15
  let ta = tq + k*40e-9
  let tb = ta + 40e-9
  meas tran a1 avg i1 from=$&ta to=$&tb
  meas tran a3 avg i3 from=$&ta to=$&tb
  meas tran adz avg dzv from=$&ta to=$&tb
  meas tran gn find v(xcp3.gn) at=$&tb
  meas tran gp find v(xcp3.gp) at=$&tb
  meas tran vb3 find v(vbp3) at=$&tb
  meas tran vn3 find v(vbn3) at=$&tb
  meas tran gu find v(xcp1.gu) at=$&tb
  let kk = k + 1
  let p1 = a1*1e9
  let p3 = a3*1e9
  let dzmv = adz*1e3
  echo "w$&kk p1_na = $&p1 p3_na = $&p3 dz_mv = $&dzmv gn = $&gn gp = $&gp vbp3 = $&vb3 vbn3 = $&vn3 gu = $&gu"
  let k = k + 1
end
wrdata charge_drift.txt v(dz) v(o3) v(xcp3.gn) v(xcp3.gp) v(xcp3.nn) v(xcp3.pn)
.endc
.end
