* charge_tt: the pumps' net charge at zero phase error (detector, three pumps, bias, filter; tt)
* REF and DIV come aligned through equal 100 ohm sources, so the PFD fires both pulses for t_rst each
* cycle; VC and VZ are held at 0.3447 V (the loop's lock point at tt) and each pump's output current is
* metered. A net current into the filter at zero phase error must be carried in lock by a static phase
* error of (net x 4 ns) / (Iup1 - Idn3): this is the pumps' untrimmed static error, and the bench
* picks the pump-3 sink code that the lock_tt preset uses (benches/lock_codes.inc). Run by hand:
*   tools/spicerun benches/charge_tt.sp tt        (acqv=0: lock mode; .param acqv={vdd}: acquisition)
* The TZ code is set by tz7 and tz6 below; the trim DAC has its top three bits only (spice/bias.sp).
.include ../spice/pfd.sp
.include ../spice/cp1.sp
.include ../spice/cp2.sp
.include ../spice/cp3.sp
.include ../spice/lf.sp
.include ../spice/bias.sp
.param acqv=0
Vdd VDD 0 {vdd}
Vrefs refs 0 PULSE(0 {vdd} 3.4n 30p 30p 1.97n 4n)
Rref refs REF 100
Vdivs divs 0 PULSE(0 {vdd} 3.4n 30p 30p 1.97n 4n)
Rdiv divs DIV 100
Virefs irefs 0 10.3
Riref irefs IREF 1meg
Vacq ACQ 0 {acqv}
xpfd REF DIV 0 0 VDD UP UPB DN DNB UP3 UP3B DN3 DN3B VDD 0 pfd
xcp1 UP UPB DN DNB ACQ VBP VBN VBPC VBNC VBPL VBNL o1 VDD 0 cp1
xcp2 UP UPB DN DNB ACQ VBP2 VBN2 o2 VDD 0 cp2
xcp3 UP3 UP3B DN3 DN3B VDD VBP3 VBN3 VBPC VBNC o3 VDD 0 cp3
xlf VC ol 0 0 VMID 0 lf
* Codes: EN = 1, Ip code 16, TS = 0x80, TZ = tz7 tz6 0 0 0 0 0 0 (default 0x40, the lock_tt preset).
.param tz7=0 tz6=1
Vtz7 TZ7 0 {tz7*vdd}
Vtz6 TZ6 0 {tz6*vdd}
xbias IREF VDD 0 0 0 0 VDD 0 0 0 0 0 0 0 VDD 0 0 0 0 0 0 TZ6 TZ7
+ VBP VBN VBPC VBNC VBPL VBNL VBP2 VBN2 VBP3 VBN3 VMID VMIDP VMIDN VDD 0 bias
Vm1 o1 VC 0
Vm2 o2 VZ 0
Vm3 o3 VZ 0
Vml ol VZ 0
Vvc VC 0 0.3447
Vvz VZ 0 0.3447
.tran 5p 240n 0 5p uic
.control
save i(Vm1) i(Vm2) i(Vm3) i(Vml) v(xcp3.gn) v(xcp3.gp)
run
meas tran i1a avg i(Vm1) from=40n to=80n
meas tran i2a avg i(Vm2) from=40n to=80n
meas tran i3a avg i(Vm3) from=40n to=80n
meas tran ila avg i(Vml) from=40n to=80n
meas tran i1b avg i(Vm1) from=200n to=240n
meas tran i2b avg i(Vm2) from=200n to=240n
meas tran i3b avg i(Vm3) from=200n to=240n
meas tran ilb avg i(Vml) from=200n to=240n
meas tran gna avg v(xcp3.gn) from=40n to=80n
meas tran gnb avg v(xcp3.gn) from=200n to=240n
meas tran gpa avg v(xcp3.gp) from=40n to=80n
meas tran gpb avg v(xcp3.gp) from=200n to=240n
let net_na = (i1b + i2b + i3b + ilb)*1e9
print net_na
.endc
.end
