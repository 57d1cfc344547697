* dac: the bias block's DACs, each over every code (review R5, F2, F4)
*  Ip DAC (P4..P0): pump 1's small UP leg into VC = VDD/2 at each of the 32 codes; steps in %.
*  Trim DACs: pump 3's sink leg (TZ7..TZ0) and source leg (TS7..TS0) into VZ = VDD/2 at each of the 256
*  codes, Ip code 16; monotonic = 1 when every step is positive; steps in % of Ip at code 16.
*  Fine trim (F8..F0): the current the bias block puts into VZ = VDD/2 at each of the 512 codes (nA),
*  its value at the zero code 256 (the residue that counts in the leakage budget), its largest step
*  (also in ps of static error: step x 4 ns / (0.1 Ip)).
* Each code is one operating point (codes are static), the code pins driven from sources.
.include ../spice/bias.sp
.include ../spice/cp1.sp
.include ../spice/cp3.sp
Vdd vdd 0 {vdd}
Viref iref_src 0 10.3
Riref iref_src iref 1Meg
Vmid vm 0 {vdd/2}
Vp0 p0 0 0
Vp1 p1 0 0
Vp2 p2 0 0
Vp3 p3 0 0
Vp4 p4 0 {vdd}
Vts0 ts0 0 0
Vts1 ts1 0 0
Vts2 ts2 0 0
Vts3 ts3 0 0
Vts4 ts4 0 0
Vts5 ts5 0 0
Vts6 ts6 0 0
Vts7 ts7 0 {vdd}
Vtz0 tz0 0 0
Vtz1 tz1 0 0
Vtz2 tz2 0 0
Vtz3 tz3 0 0
Vtz4 tz4 0 0
Vtz5 tz5 0 0
Vtz6 tz6 0 0
Vtz7 tz7 0 {vdd}
Vf0 f0 0 0
Vf1 f1 0 0
Vf2 f2 0 0
Vf3 f3 0 0
Vf4 f4 0 0
Vf5 f5 0 0
Vf6 f6 0 0
Vf7 f7 0 0
Vf8 f8 0 {vdd}
XB iref vdd p0 p1 p2 p3 p4 ts0 ts1 ts2 ts3 ts4 ts5 ts6 ts7 tz0 tz1 tz2 tz3 tz4 tz5 tz6 tz7
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 vbp vbn vbpc vbnc vbp2 vbn2 vbp3 vbn3 vmid vmidp vmidn fz vdd 0 bias
Vmf fz vm 0
X1u vdd 0 0 vdd 0 vbp vbn vbpc vbnc o1u vdd 0 cp1
Vm1u o1u vm 0
X3u vdd 0 0 vdd vdd vbp3 vbn3 vbpc vbnc o3u dz3u vdd 0 cp3
Vm3u o3u vm 0
X3d 0 vdd vdd 0 vdd vbp3 vbn3 vbpc vbnc o3d dz3d vdd 0 cp3
Vm3d o3d vm 0
.control
op
let vd = v(vdd)
set svd = "$&vd"
* --- Ip DAC ---
let ip = vector(32)
let c = 0
while c < 32
  let b0 = c - 2*floor(c/2)
  let b1 = floor(c/2) - 2*floor(c/4)
  let b2 = floor(c/4) - 2*floor(c/8)
  let b3 = floor(c/8) - 2*floor(c/16)
  let b4 = floor(c/16)
  let v0 = b0*vd
  let v1 = b1*vd
  let v2 = b2*vd
  let v3 = b3*vd
  let v4 = b4*vd
  alter Vp0 dc = $&v0
  alter Vp1 dc = $&v1
  alter Vp2 dc = $&v2
  alter Vp3 dc = $&v3
  alter Vp4 dc = $&v4
  op
  let ip[c] = i(Vm1u)*1e6
  let c = c + 1
end
let ipv = ip
let steps = vector(31)
let c = 0
while c < 31
  let steps[c] = 100*(ipv[c+1]/ipv[c] - 1)
  let c = c + 1
end
let a = ipv[0]
let b = ipv[16]
let d = ipv[31]
let smax = vecmax(steps)
let smin = vecmin(steps)
echo "ip_code0_ua = $&a"
echo "ip_code16_ua = $&b"
echo "ip_code31_ua = $&d"
echo "ip_step_max_pct = $&smax"
echo "ip_step_min_pct = $&smin"
alter Vp0 dc = 0
alter Vp1 dc = 0
alter Vp2 dc = 0
alter Vp3 dc = 0
alter Vp4 dc = $svd
* --- trim DACs: both swept together (TZ = TS = code) ---
let iz = vector(256)
let is = vector(256)
let c = 0
while c < 256
  let b0 = c - 2*floor(c/2)
  let b1 = floor(c/2) - 2*floor(c/4)
  let b2 = floor(c/4) - 2*floor(c/8)
  let b3 = floor(c/8) - 2*floor(c/16)
  let b4 = floor(c/16) - 2*floor(c/32)
  let b5 = floor(c/32) - 2*floor(c/64)
  let b6 = floor(c/64) - 2*floor(c/128)
  let b7 = floor(c/128)
  let v0 = b0*vd
  let v1 = b1*vd
  let v2 = b2*vd
  let v3 = b3*vd
  let v4 = b4*vd
  let v5 = b5*vd
  let v6 = b6*vd
  let v7 = b7*vd
  alter Vtz0 dc = $&v0
  alter Vtz1 dc = $&v1
  alter Vtz2 dc = $&v2
  alter Vtz3 dc = $&v3
  alter Vtz4 dc = $&v4
  alter Vtz5 dc = $&v5
  alter Vtz6 dc = $&v6
  alter Vtz7 dc = $&v7
  alter Vts0 dc = $&v0
  alter Vts1 dc = $&v1
  alter Vts2 dc = $&v2
  alter Vts3 dc = $&v3
  alter Vts4 dc = $&v4
  alter Vts5 dc = $&v5
  alter Vts6 dc = $&v6
  alter Vts7 dc = $&v7
  op
  let iz[c] = -i(Vm3u)*1e6
  let is[c] = i(Vm3d)*1e6
  let c = c + 1
end
let izv = iz
let isv = is
let sz = vector(255)
let ss = vector(255)
let c = 0
while c < 255
  let sz[c] = izv[c+1] - izv[c]
  let ss[c] = isv[c+1] - isv[c]
  let c = c + 1
end
let ipn = ipv[16]
let a = izv[0]
let b = izv[128]
let d = izv[255]
let e = 100*vecmax(sz)/ipn
let f = 100*vecmin(sz)/ipn
let g = vecmin(sz) gt 0
echo "tz_code0_ua = $&a"
echo "tz_code128_ua = $&b"
echo "tz_code255_ua = $&d"
echo "tz_step_max_pct_ip = $&e"
echo "tz_step_min_pct_ip = $&f"
echo "tz_monotonic = $&g"
let a = isv[0]
let b = isv[128]
let d = isv[255]
let e = 100*vecmax(ss)/ipn
let f = 100*vecmin(ss)/ipn
let g = vecmin(ss) gt 0
echo "ts_code0_ua = $&a"
echo "ts_code128_ua = $&b"
echo "ts_code255_ua = $&d"
echo "ts_step_max_pct_ip = $&e"
echo "ts_step_min_pct_ip = $&f"
echo "ts_monotonic = $&g"
* --- fine trim: 512 codes, current into VZ ---
let fi = vector(512)
let c = 0
while c < 512
  let b0 = c - 2*floor(c/2)
  let b1 = floor(c/2) - 2*floor(c/4)
  let b2 = floor(c/4) - 2*floor(c/8)
  let b3 = floor(c/8) - 2*floor(c/16)
  let b4 = floor(c/16) - 2*floor(c/32)
  let b5 = floor(c/32) - 2*floor(c/64)
  let b6 = floor(c/64) - 2*floor(c/128)
  let b7 = floor(c/128) - 2*floor(c/256)
  let b8 = floor(c/256)
  let v0 = b0*vd
  let v1 = b1*vd
  let v2 = b2*vd
  let v3 = b3*vd
  let v4 = b4*vd
  let v5 = b5*vd
  let v6 = b6*vd
  let v7 = b7*vd
  let v8 = b8*vd
  alter Vf0 dc = $&v0
  alter Vf1 dc = $&v1
  alter Vf2 dc = $&v2
  alter Vf3 dc = $&v3
  alter Vf4 dc = $&v4
  alter Vf5 dc = $&v5
  alter Vf6 dc = $&v6
  alter Vf7 dc = $&v7
  alter Vf8 dc = $&v8
  op
  let fi[c] = i(Vmf)*1e9
  let c = c + 1
end
let fiv = fi
let sf = vector(511)
let c = 0
while c < 511
  let sf[c] = fiv[c+1] - fiv[c]
  let c = c + 1
end
let a = fiv[0]
let b = fiv[256]
let d = fiv[511]
let e = vecmax(sf)
let f = vecmin(sf)
let g = vecmin(sf) gt 0
let h = vecmax(sf)*40/ipn
echo "fine_code0_na = $&a"
echo "fine_code256_na = $&b"
echo "fine_code511_na = $&d"
echo "fine_step_max_na = $&e"
echo "fine_step_min_na = $&f"
echo "fine_monotonic = $&g"
echo "fine_step_max_ps = $&h"
.endc
.end
