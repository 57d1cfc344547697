* pump: pump legs against VC = VZ (review R1, F8), leakage into VC and VZ (R3), power of bias
* The bias block (IREF 10.3 V through 1 Mohm, Ip code 16, trims at mid-code 0x80, fine trim at its zero
* code 256) feeds instances of cp1, cp2 and cp3 that each hold one leg on; every output is held at vsw
* through its own 0 V meter and vsw sweeps 0.15 .. 0.6 V. A second bias at the lowest Ip code
* (0) feeds the idle instances whose current into VC and VZ is the leakage; each idle pump's dump node
* is its own, held by its buffer. Signs: iup*, ilarge_up, iup2, iup3 = pushed into the output; idn*,
* ilarge_dn, idn2, idn3 = pulled out. idn3 is pump 3's sink leg (out of VZ on UP3), iup3 its source leg,
* so d_up = Iup1 - Idn3 and d_dn = Idn1 - Iup3 are the integral path's differences (0.1 Ip = 2 uA).
* Figures: legs and differences at VC = 0.2, 0.35, 0.5 V and at the usable top VDD - 0.2 V (suffix hi);
* over the usable range 0.2 .. VDD - 0.2 V: each leg's largest departure from its value at VDD/2 in %
* of that value (flat_*_pct, R1 asks 1), each difference's in uA (dev_d_*_ua, R1 asks 0.2), the
* leakage's largest magnitude (leak_*_na, R3 asks 5 together), and the bias block's supply power.
.include ../spice/bias.sp
.include ../spice/cp1.sp
.include ../spice/cp2.sp
.include ../spice/cp3.sp
Vddp vdd 0 {vdd}
Vddb vddb 0 {vdd}
Viref iref_src 0 10.3
Riref iref_src iref 1Meg
Viref0 iref0_src 0 10.3
Riref0 iref0_src iref0 1Meg
Vsw vsw 0 0.35
* bias, Ip code 16 (P4 = 1), TS = TZ = 0x80, F = 256; its VZ pin at vsw
XB iref vddb 0 0 0 0 vddb  0 0 0 0 0 0 0 vddb  0 0 0 0 0 0 0 vddb  0 0 0 0 0 0 0 0 vddb
+ vbp vbn vbpc vbnc vbp2 vbn2 vbp3 vbn3 vmid vmidp vmidn fz vddb 0 bias
Vmf fz vsw 0
* bias at the lowest Ip code (0) for the leakage instances
XB0 iref0 vdd 0 0 0 0 0  0 0 0 0 0 0 0 vdd  0 0 0 0 0 0 0 vdd  0 0 0 0 0 0 0 0 vdd
+ wbp wbn wbpc wbnc wbp2 wbn2 wbp3 wbn3 wmid wmidp wmidn fz0 vdd 0 bias
Vmf0 fz0 vsw 0
* cp1: UP UPB DN DNB ACQ VBP VBN VBPC VBNC VC
X1u vdd 0 0 vdd 0   vbp vbn vbpc vbnc o1u vdd 0 cp1
X1d 0 vdd vdd 0 0   vbp vbn vbpc vbnc o1d vdd 0 cp1
X1a vdd 0 0 vdd vdd vbp vbn vbpc vbnc o1a vdd 0 cp1
X1b 0 vdd vdd 0 vdd vbp vbn vbpc vbnc o1b vdd 0 cp1
X1o 0 vdd 0 vdd 0   wbp wbn wbpc wbnc o1o vdd 0 cp1
Vm1u o1u vsw 0
Vm1d o1d vsw 0
Vm1a o1a vsw 0
Vm1b o1b vsw 0
Vm1o o1o vsw 0
* cp3: UP3 UP3B DN3 DN3B EN3 VBP3 VBN3 VBPC VBNC VZ DZ
X3u vdd 0 0 vdd vdd vbp3 vbn3 vbpc vbnc o3u dz3u vdd 0 cp3
X3d 0 vdd vdd 0 vdd vbp3 vbn3 vbpc vbnc o3d dz3d vdd 0 cp3
X3o 0 vdd 0 vdd vdd wbp3 wbn3 wbpc wbnc o3o dz3o vdd 0 cp3
Vm3u o3u vsw 0
Vm3d o3d vsw 0
Vm3o o3o vsw 0
* cp2: UP UPB DN DNB ACQ VBP2 VBN2 VZ DZ (the idle one, ACQ low, dumps into the idle cp3's DZ)
X2u vdd 0 0 vdd vdd vbp2 vbn2 o2u dz3u vdd 0 cp2
X2d 0 vdd vdd 0 vdd vbp2 vbn2 o2d dz3d vdd 0 cp2
X2o 0 vdd 0 vdd 0   wbp2 wbn2 o2o dz3o vdd 0 cp2
Vm2u o2u vsw 0
Vm2d o2d vsw 0
Vm2o o2o vsw 0
.control
dc Vsw 0.15 0.6 0.005
let iup1 = i(Vm1u)*1e6
let idn1 = -i(Vm1d)*1e6
let ilarge_up = i(Vm1a)*1e6 - iup1
let ilarge_dn = -i(Vm1b)*1e6 - idn1
let idn3 = -i(Vm3u)*1e6
let iup3 = i(Vm3d)*1e6
let iup2 = i(Vm2u)*1e6
let idn2 = -i(Vm2d)*1e6
let d_up = iup1 - idn3
let d_dn = idn1 - iup3
* leakage into VC (idle pump 1) and VZ (idle pumps 2 and 3 and the fine trim at its zero code), nA
let leak_vc = i(Vm1o)*1e9
let leak_vz = (i(Vm3o) + i(Vm2o) + i(Vmf0))*1e9
let alc = abs(leak_vc)
let alz = abs(leak_vz)
let p_bias = -i(Vddb)*v(vddb)*1e6
let vdd_now = v(vdd)[0]
let vhi = vdd_now - 0.2
let vmid = vdd_now/2
foreach fig iup1 idn1 idn3 iup3 ilarge_up ilarge_dn iup2 idn2 d_up d_dn
  meas dc x_020 find $fig at=0.2
  meas dc x_035 find $fig at=0.35
  meas dc x_050 find $fig at=0.5
  meas dc x_hi  find $fig at=$&vhi
  echo "{$fig}_ua_vc020 = $&x_020"
  echo "{$fig}_ua_vc035 = $&x_035"
  echo "{$fig}_ua_vc050 = $&x_050"
  echo "{$fig}_ua_vchi = $&x_hi"
end
foreach fig iup1 idn1 idn3 iup3
  meas dc x_mid find $fig at=$&vmid
  meas dc x_max max $fig from=0.2 to=$&vhi
  meas dc x_min min $fig from=0.2 to=$&vhi
  let dev = 100*max(x_max - x_mid, x_mid - x_min)/x_mid
  echo "flat_{$fig}_pct = $&dev"
end
foreach fig d_up d_dn
  meas dc x_mid find $fig at=$&vmid
  meas dc x_max max $fig from=0.2 to=$&vhi
  meas dc x_min min $fig from=0.2 to=$&vhi
  let dev = max(x_max - x_mid, x_mid - x_min)
  echo "dev_{$fig}_ua = $&dev"
end
meas dc lvc max alc from=0.2 to=$&vhi
meas dc lvz max alz from=0.2 to=$&vhi
* the parts into VZ at the same sweep (their largest magnitudes over the usable range)
let a2 = abs(i(Vm2o))*1e9
let a3 = abs(i(Vm3o))*1e9
let af = abs(i(Vmf0))*1e9
meas dc l2 max a2 from=0.2 to=$&vhi
meas dc l3 max a3 from=0.2 to=$&vhi
meas dc lf max af from=0.2 to=$&vhi
echo "leak_vz_cp2_na = $&l2"
echo "leak_vz_cp3_na = $&l3"
echo "leak_vz_fine_na = $&lf"
let ltot = lvc + lvz
echo "leak_vc_na = $&lvc"
echo "leak_vz_na = $&lvz"
echo "leak_na = $&ltot"
meas dc pb find p_bias at=$&vmid
echo "p_bias_uw = $&pb"
.endc
.end
