* bias_start: the bias block and the three pumps from power-up (uic: every node at 0 V, VDD applied at
* time 0), as the loop decks start them; the figure is each pump-1 and pump-3 leg's current at 200 ns
* against the operating point's (benches/pump.sp), so that a bias that does not start shows as a leg far
* from its value or a failed run. IREF 10 uA through 1 Mohm; Ip code 16, trims at mid-code 0x80, fine
* trim at its zero code 256; VC = VZ = VDD/2 held through 0 V meters; pump 2 at ACQ = 1 into VZ.
* Figures (uA): iup1_ua, idn1_ua, idn3_ua, iup3_ua, iup2_ua at 200 ns, and each leg's move from 100 to
* 200 ns in % (mv_*_pct: a started, settled bias moves little; compare the legs with benches/pump.sp).
.include ../spice/bias.sp
.include ../spice/cp1.sp
.include ../spice/cp2.sp
.include ../spice/cp3.sp
Vdd vdd 0 {vdd}
Viref iref_src 0 10.3
Riref iref_src iref 1Meg
Vmid vm 0 {vdd/2}
XB iref vdd 0 0 0 0 vdd  0 0 0 0 0 0 0 vdd  0 0 0 0 0 0 0 vdd  0 0 0 0 0 0 0 0 vdd
+ vbp vbn vbpc vbnc vbp2 vbn2 vbp3 vbn3 vmid vmidp vmidn fz vdd 0 bias
Vmf fz vm 0
* cp1: UP UPB DN DNB ACQ VBP VBN VBPC VBNC VC: one instance UP, one DN
X1u vdd 0 0 vdd 0 vbp vbn vbpc vbnc o1u vdd 0 cp1
X1d 0 vdd vdd 0 0 vbp vbn vbpc vbnc o1d vdd 0 cp1
Vm1u o1u vm 0
Vm1d o1d vm 0
* cp3: sink leg (UP3) and source leg (DN3), each with its own dump node
X3u vdd 0 0 vdd vdd vbp3 vbn3 vbpc vbnc o3u dz3u vdd 0 cp3
X3d 0 vdd vdd 0 vdd vbp3 vbn3 vbpc vbnc o3d dz3d vdd 0 cp3
Vm3u o3u vm 0
Vm3d o3d vm 0
* cp2 UP leg in acquisition, dumping into the sink-leg instance's DZ
X2u vdd 0 0 vdd vdd vbp2 vbn2 o2u dz3u vdd 0 cp2
Vm2u o2u vm 0
.tran 5p 200n 0 10p uic
.control
run
let iup1 = i(Vm1u)*1e6
let idn1 = -i(Vm1d)*1e6
let idn3 = -i(Vm3u)*1e6
let iup3 = i(Vm3d)*1e6
let iup2 = i(Vm2u)*1e6
foreach fig iup1 idn1 idn3 iup3 iup2
  meas tran x1 find $fig at=100n
  meas tran x2 find $fig at=200n
  let mv = 100*(x2 - x1)/x2
  echo "{$fig}_ua = $&x2"
  echo "mv_{$fig}_pct = $&mv"
end
.endc
.end
