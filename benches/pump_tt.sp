* pump_tt: pump legs against VC = VZ (review R1), leakage (R3), bias power
* bias (IREF from 10.3 V through 1 Mohm, codes at the preset) feeds cp1, cp2, cp3 and lf instances;
* each instance holds one leg on, its output held at vsw through its own 0 V meter; vsw sweeps 0.15..0.55 V.
* Sign: iup*, ilarge_up, iup2, iup3 = current pushed into the output; idn*, ilarge_dn, idn2, idn3 = pulled out.
* Pump 3: idn3 is its sink leg (draws from VZ on UP3), iup3 its source leg (pushes into VZ on DN3), so that
* Iup1 - Idn3 and Idn1 - Iup3 are the two differences of the integral path (nominal 0.1 Ip = 2 uA).
.include ../spice/bias.sp
.include ../spice/cp1.sp
.include ../spice/cp2.sp
.include ../spice/cp3.sp
.include ../spice/lf.sp
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15e-15
VDDP vdd 0 {vdd}
VDDB vddb 0 {vdd}
VIREF iref_src 0 10.3
RIREF iref_src iref 1Meg
.nodeset v(iref)=0.3 v(xb.nr)=0.28 v(xb.pr)=0.4
* nodesets for the cp3 replica loops: the DC solution has several feedback loops and the ff op needs a start
.nodeset v(x3u.gn)=0.23 v(x3u.gp)=0.44 v(x3u.xa)=0.35 v(x3u.xb)=0.35 v(x3d.gn)=0.23 v(x3d.gp)=0.44 v(x3d.xa)=0.35 v(x3d.xb)=0.35 v(x3o.gn)=0.23 v(x3o.gp)=0.44 v(x3o.xa)=0.35 v(x3o.xb)=0.35 v(x3s.gn)=0.23 v(x3s.gp)=0.44 v(x3s.xa)=0.35 v(x3s.xb)=0.35
.nodeset v(vbp)=0.39 v(vbn)=0.29 v(vbpc)=0.34 v(vbnc)=0.34 v(vbp3)=0.39 v(vbn3)=0.29
Vsw vsw 0 0.35
* the sweep needs more iterations a point than the default 50 once the filter's floating stack nodes are in
.option itl2=1000
* preset: EN = 1, P = 10000, TS = TZ = 0x80
XB iref vddb 0 0 0 0 vddb 0 0 0 0 0 0 0 vddb 0 0 0 0 0 0 0 vddb
+ vbp vbn vbpc vbnc vbpl vbnl vbp2 vbn2 vbp3 vbn3 vmid vmidp vmidn vddb 0 bias
* cp1 UP UPB DN DNB ACQ ...
X1u vdd 0 0 vdd 0 vbp vbn vbpc vbnc vbpl vbnl o1u vdd 0 cp1
X1d 0 vdd vdd 0 0 vbp vbn vbpc vbnc vbpl vbnl o1d vdd 0 cp1
X1a vdd 0 0 vdd vdd vbp vbn vbpc vbnc vbpl vbnl o1a vdd 0 cp1
X1b 0 vdd vdd 0 vdd vbp vbn vbpc vbnc vbpl vbnl o1b vdd 0 cp1
X1o 0 vdd 0 vdd 0 vbp vbn vbpc vbnc vbpl vbnl o1o vdd 0 cp1
Vm1u o1u vsw 0
Vm1d o1d vsw 0
Vm1a o1a vsw 0
Vm1b o1b vsw 0
Vm1o o1o vsw 0
* cp2 UP UPB DN DNB ACQ VBP2 VBN2 VZ
X2u vdd 0 0 vdd vdd vbp2 vbn2 o2u vdd 0 cp2
X2d 0 vdd vdd 0 vdd vbp2 vbn2 o2d vdd 0 cp2
X2o 0 vdd 0 vdd 0 vbp2 vbn2 o2o vdd 0 cp2
Vm2u o2u vsw 0
Vm2d o2d vsw 0
Vm2o o2o vsw 0
* cp3 UP3 UP3B DN3 DN3B EN3 VBP3 VBN3 VBPC VBNC VZ
X3u vdd 0 0 vdd vdd vbp3 vbn3 vbpc vbnc o3u vdd 0 cp3
X3d 0 vdd vdd 0 vdd vbp3 vbn3 vbpc vbnc o3d vdd 0 cp3
X3o 0 vdd 0 vdd 0 vbp3 vbn3 vbpc vbnc o3o vdd 0 cp3
X3s 0 vdd 0 vdd vdd vbp3 vbn3 vbpc vbnc o3s vdd 0 cp3
Vm3u o3u vsw 0
Vm3d o3d vsw 0
Vm3o o3o vsw 0
Vm3s o3s vsw 0
* lf with PREC and PREZ low
* (lf's VMID from a bench source: the floating stack nodes of the off switches stall the DC sweep when
* they hang on the bias block's divider)
VMIDL vmidl 0 {vdd/2}
XL olc olz 0 0 vmidl 0 lf
Vmlc olc vsw 0
Vmlz olz vsw 0
* cp1 idle with pulses off but small legs on (lock, between pulses): steering leakage
.control
dc Vsw 0.15 0.55 0.01
let iup1 = i(Vm1u)*1e6
let idn1 = -i(Vm1d)*1e6
let ilarge_up = i(Vm1a)*1e6 - iup1
let ilarge_dn = -i(Vm1b)*1e6 - idn1
let iup2 = i(Vm2u)*1e6
let idn2 = -i(Vm2d)*1e6
let idn3 = -i(Vm3u)*1e6
let iup3 = i(Vm3d)*1e6
let d_up = iup1 - idn3
let d_dn = idn1 - iup3
let leak_vc = (i(Vm1o) + i(Vmlc))*1e9
let leak_vz = (i(Vm2o) + i(Vm3o) + i(Vmlz))*1e9
let leak_vz_en3 = (i(Vm2o) + i(Vm3s) + i(Vmlz))*1e9
let leak_tot = abs(leak_vc) + abs(leak_vz)
let leak_tot_en3 = abs(leak_vc) + abs(leak_vz_en3)
let p_bias = -i(VDDB)*1e6*v(vddb)
let tmp = iup1[0]
echo "iup1_ua_vc015 = $&tmp"
let tmp = idn1[0]
echo "idn1_ua_vc015 = $&tmp"
let tmp = iup3[0]
echo "iup3_ua_vc015 = $&tmp"
let tmp = idn3[0]
echo "idn3_ua_vc015 = $&tmp"
let tmp = ilarge_up[0]
echo "ilarge_up_ua_vc015 = $&tmp"
let tmp = ilarge_dn[0]
echo "ilarge_dn_ua_vc015 = $&tmp"
let tmp = iup2[0]
echo "iup2_ua_vc015 = $&tmp"
let tmp = idn2[0]
echo "idn2_ua_vc015 = $&tmp"
let tmp = d_up[0]
echo "d_up_ua_vc015 = $&tmp"
let tmp = d_dn[0]
echo "d_dn_ua_vc015 = $&tmp"
let tmp = leak_vc[0]
echo "leak_vc_na_vc015 = $&tmp"
let tmp = leak_vz[0]
echo "leak_vz_na_vc015 = $&tmp"
let tmp = leak_tot[0]
echo "leak_tot_na_vc015 = $&tmp"
let tmp = leak_vz_en3[0]
echo "leak_vz_en3_na_vc015 = $&tmp"
let tmp = leak_tot_en3[0]
echo "leak_tot_en3_na_vc015 = $&tmp"
let tmp = iup1[20]
echo "iup1_ua_vc035 = $&tmp"
let tmp = idn1[20]
echo "idn1_ua_vc035 = $&tmp"
let tmp = iup3[20]
echo "iup3_ua_vc035 = $&tmp"
let tmp = idn3[20]
echo "idn3_ua_vc035 = $&tmp"
let tmp = ilarge_up[20]
echo "ilarge_up_ua_vc035 = $&tmp"
let tmp = ilarge_dn[20]
echo "ilarge_dn_ua_vc035 = $&tmp"
let tmp = iup2[20]
echo "iup2_ua_vc035 = $&tmp"
let tmp = idn2[20]
echo "idn2_ua_vc035 = $&tmp"
let tmp = d_up[20]
echo "d_up_ua_vc035 = $&tmp"
let tmp = d_dn[20]
echo "d_dn_ua_vc035 = $&tmp"
let tmp = leak_vc[20]
echo "leak_vc_na_vc035 = $&tmp"
let tmp = leak_vz[20]
echo "leak_vz_na_vc035 = $&tmp"
let tmp = leak_tot[20]
echo "leak_tot_na_vc035 = $&tmp"
let tmp = leak_vz_en3[20]
echo "leak_vz_en3_na_vc035 = $&tmp"
let tmp = leak_tot_en3[20]
echo "leak_tot_en3_na_vc035 = $&tmp"
let tmp = iup1[40]
echo "iup1_ua_vc055 = $&tmp"
let tmp = idn1[40]
echo "idn1_ua_vc055 = $&tmp"
let tmp = iup3[40]
echo "iup3_ua_vc055 = $&tmp"
let tmp = idn3[40]
echo "idn3_ua_vc055 = $&tmp"
let tmp = ilarge_up[40]
echo "ilarge_up_ua_vc055 = $&tmp"
let tmp = ilarge_dn[40]
echo "ilarge_dn_ua_vc055 = $&tmp"
let tmp = iup2[40]
echo "iup2_ua_vc055 = $&tmp"
let tmp = idn2[40]
echo "idn2_ua_vc055 = $&tmp"
let tmp = d_up[40]
echo "d_up_ua_vc055 = $&tmp"
let tmp = d_dn[40]
echo "d_dn_ua_vc055 = $&tmp"
let tmp = leak_vc[40]
echo "leak_vc_na_vc055 = $&tmp"
let tmp = leak_vz[40]
echo "leak_vz_na_vc055 = $&tmp"
let tmp = leak_tot[40]
echo "leak_tot_na_vc055 = $&tmp"
let tmp = leak_vz_en3[40]
echo "leak_vz_en3_na_vc055 = $&tmp"
let tmp = leak_tot_en3[40]
echo "leak_tot_en3_na_vc055 = $&tmp"
let sp = vecmax(iup1) - vecmin(iup1)
let mx = vecmax(iup1)
let mn = vecmin(iup1)
echo "iup1_spread_ua = $&sp   (iup1_min = $&mn, iup1_max = $&mx)"
let sp = vecmax(idn1) - vecmin(idn1)
let mx = vecmax(idn1)
let mn = vecmin(idn1)
echo "idn1_spread_ua = $&sp   (idn1_min = $&mn, idn1_max = $&mx)"
let sp = vecmax(iup3) - vecmin(iup3)
let mx = vecmax(iup3)
let mn = vecmin(iup3)
echo "iup3_spread_ua = $&sp   (iup3_min = $&mn, iup3_max = $&mx)"
let sp = vecmax(idn3) - vecmin(idn3)
let mx = vecmax(idn3)
let mn = vecmin(idn3)
echo "idn3_spread_ua = $&sp   (idn3_min = $&mn, idn3_max = $&mx)"
let sp = vecmax(d_up) - vecmin(d_up)
let mx = vecmax(d_up)
let mn = vecmin(d_up)
echo "d_up_spread_ua = $&sp   (d_up_min = $&mn, d_up_max = $&mx)"
let sp = vecmax(d_dn) - vecmin(d_dn)
let mx = vecmax(d_dn)
let mn = vecmin(d_dn)
echo "d_dn_spread_ua = $&sp   (d_dn_min = $&mn, d_dn_max = $&mx)"
let lmax = vecmax(leak_tot)
echo "leak_max_na = $&lmax"
let pb = p_bias[20]
echo "p_bias_uw = $&pb"
echo "bias voltages at VC = 0.35 V:"
print vbp[20] vbn[20] vbpc[20] vbnc[20] vbp3[20] vbn3[20] vmid[20] vmidp[20] vmidn[20] v(xb.nr)[20] v(x3u.gn)[20] v(x3d.gp)[20]
.endc
.end
