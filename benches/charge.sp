* charge: the pumps' net current into the filter at zero phase error (review F3, R4), before the fine trim
* The PFD (spice/pfd.sp) fires both pulses for t_rst each 4 ns cycle: REF and DIV come aligned from
* equal sources (250 MHz, 30 ps edges) through equal 100 ohm source impedances. It drives cp1, cp2 and
* cp3, with the window detector on UP and DN as in the loop; bias at Ip code 16, trims at mid-code
* 0x80 and the fine trim at its zero code 256. VC and VZ are held at vcx (a parameter: run it with
* --at vcx=0.2,0.35,0.465 and acqv=0 or {vdd}), each pump's current metered. In lock the net current must be carried by a
* static phase error of net x 4 ns / (Iup1 - Idn3): this bench's figure is the pumps' own share.
* Figures (nA, + = into the filter, averaged over the last 40 ns of 120): net_na, and each pump's part
* p1_na, p2_na, p3_na (p3 includes the fine trim's zero-code residue at the bias block's VZ pin).
.include ../spice/pfd.sp
.include ../spice/cp1.sp
.include ../spice/cp2.sp
.include ../spice/cp3.sp
.include ../spice/bias.sp
.include ../spice/wdet.sp
.param acqv=0 vcx=0.35
Vdd VDD 0 {vdd}
Vrefs refs 0 PULSE(0 {vdd} 3.4n 30p 30p 1.97n 4n)
Rref refs REF 100
Vdivs divs 0 PULSE(0 {vdd} 3.4n 30p 30p 1.97n 4n)
Rdiv divs DIV 100
Virefs irefs 0 10.3
Riref irefs IREF 1meg
Vacq ACQ 0 {acqv}
xpfd REF DIV 0 0 VDD UP UPB DN DNB UP3 UP3B DN3 DN3B VDD 0 pfd
xcp1 UP UPB DN DNB ACQ VBP VBN VBPC VBNC o1 VDD 0 cp1
xcp2 UP UPB DN DNB ACQ VBP2 VBN2 o2 DZ VDD 0 cp2
xcp3 UP3 UP3B DN3 DN3B VDD VBP3 VBN3 VBPC VBNC o3 DZ VDD 0 cp3
xwdet UP DN REF 0 0 WIN_N WIN_W EARLY VDD 0 wdet
* bias: EN = 1, P = 10000, TS = TZ = 0x80, F = 256 (F8 = 1); its VZ pin metered too
xbias IREF VDD 0 0 0 0 VDD  0 0 0 0 0 0 0 VDD  0 0 0 0 0 0 0 VDD  0 0 0 0 0 0 0 0 VDD
+ VBP VBN VBPC VBNC VBP2 VBN2 VBP3 VBN3 VMID VMIDP VMIDN o4 VDD 0 bias
Vm1 o1 VC 0
Vm2 o2 VZ 0
Vm3 o3 VZ 0
Vm4 o4 VZ 0
Vvc VC 0 {vcx}
Vvz VZ 0 {vcx}
.tran 2p 120n 0 5p uic
.control
save i(Vm1) i(Vm2) i(Vm3) i(Vm4)
run
meas tran i1 avg i(Vm1) from=80n to=120n
meas tran i2 avg i(Vm2) from=80n to=120n
meas tran i3 avg i(Vm3) from=80n to=120n
meas tran i4 avg i(Vm4) from=80n to=120n
let net_na = (i1 + i2 + i3 + i4)*1e9
let p1_na = i1*1e9
let p2_na = i2*1e9
let p3_na = (i3 + i4)*1e9
print net_na p1_na p2_na p3_na
.endc
.end
