dac: the bias block's DACs, each over every code, with the legs they set (review R5, F2, F4, G5)
* `signoff sim signoff/alpcap.toml dac --corner tt|ss|ff` (make dac-CORNER) runs it as drawn (seed 0);
* bench dac_mm (benches/dac_mm.py, make dac-mm-CORNER) runs the same deck once per mismatch seed 0..8,
* with delvtrand set on every transistor instance before the first analysis.
*  Ip DAC (P4..P0): pump 1's small UP leg (X1u) into VDD/2 at each of the 32 codes; steps in %.
*   Pump 1's small DN leg (X1d) read at the same codes: the source trim's target.
*  Trim DACs: pump 3's sink leg (TZ7..TZ0, X3u) and source leg (TS7..TS0, X3d) into VDD/2 at each of the
*   256 codes, Ip code 16; monotonic = 1 when every step is positive; steps in % of Ip at code 16.
*   need: the code (interpolated) at which the sink leg is 0.9 x pump 1's UP leg (tz_need) and the
*   source leg 0.9 x pump 1's DN leg (ts_need), the ratios the calibration trims to (Iup1 - Idn3 =
*   Idn1 - Iup3 = 0.1 Ip); -1 or 256 when no code reaches it (an end stop).
*  Fine trim (F8..F0): the current the bias block puts into VZ = VDD/2 at each of the 512 codes (nA),
*   its value at the zero code 256 (the residue that counts in the leakage budget), its largest step
*   (also in ps of static error: step x 4 ns / (0.1 Ip)).
* The code: each DAC's code is one swept source (cp, ct, cf: the code + 0.5); its bits reach the pins from
* sources that read the code (bench inputs, as the logic's buffers would drive them). The DC sweep
* visits every code once, carrying the operating point from code to code; a code whose Newton
* iteration fails from the previous one falls back to ngspice's gmin stepping (slow: about a second a
* code at tt; doc/failures/bias-dac-sweep-speed.md).
.include ../spice/bias.sp
.include ../spice/cp1.sp
.include ../spice/cp3.sp
Vdd vdd 0 {vdd}
Viref iref_src 0 10.3
Riref iref_src iref 1Meg
Vmid vm 0 {vdd/2}
Vcp cp 0 16.5
Vct ct 0 128.5
Vcf cf 0 256.5
Bp0 p0 0 V = {vdd}*(floor(v(cp)/1) - 2*floor(v(cp)/2))
Bp1 p1 0 V = {vdd}*(floor(v(cp)/2) - 2*floor(v(cp)/4))
Bp2 p2 0 V = {vdd}*(floor(v(cp)/4) - 2*floor(v(cp)/8))
Bp3 p3 0 V = {vdd}*(floor(v(cp)/8) - 2*floor(v(cp)/16))
Bp4 p4 0 V = {vdd}*(floor(v(cp)/16) - 2*floor(v(cp)/32))
Bts0 ts0 0 V = {vdd}*(floor(v(ct)/1) - 2*floor(v(ct)/2))
Btz0 tz0 0 V = {vdd}*(floor(v(ct)/1) - 2*floor(v(ct)/2))
Bts1 ts1 0 V = {vdd}*(floor(v(ct)/2) - 2*floor(v(ct)/4))
Btz1 tz1 0 V = {vdd}*(floor(v(ct)/2) - 2*floor(v(ct)/4))
Bts2 ts2 0 V = {vdd}*(floor(v(ct)/4) - 2*floor(v(ct)/8))
Btz2 tz2 0 V = {vdd}*(floor(v(ct)/4) - 2*floor(v(ct)/8))
Bts3 ts3 0 V = {vdd}*(floor(v(ct)/8) - 2*floor(v(ct)/16))
Btz3 tz3 0 V = {vdd}*(floor(v(ct)/8) - 2*floor(v(ct)/16))
Bts4 ts4 0 V = {vdd}*(floor(v(ct)/16) - 2*floor(v(ct)/32))
Btz4 tz4 0 V = {vdd}*(floor(v(ct)/16) - 2*floor(v(ct)/32))
Bts5 ts5 0 V = {vdd}*(floor(v(ct)/32) - 2*floor(v(ct)/64))
Btz5 tz5 0 V = {vdd}*(floor(v(ct)/32) - 2*floor(v(ct)/64))
Bts6 ts6 0 V = {vdd}*(floor(v(ct)/64) - 2*floor(v(ct)/128))
Btz6 tz6 0 V = {vdd}*(floor(v(ct)/64) - 2*floor(v(ct)/128))
Bts7 ts7 0 V = {vdd}*(floor(v(ct)/128) - 2*floor(v(ct)/256))
Btz7 tz7 0 V = {vdd}*(floor(v(ct)/128) - 2*floor(v(ct)/256))
Bf0 f0 0 V = {vdd}*(floor(v(cf)/1) - 2*floor(v(cf)/2))
Bf1 f1 0 V = {vdd}*(floor(v(cf)/2) - 2*floor(v(cf)/4))
Bf2 f2 0 V = {vdd}*(floor(v(cf)/4) - 2*floor(v(cf)/8))
Bf3 f3 0 V = {vdd}*(floor(v(cf)/8) - 2*floor(v(cf)/16))
Bf4 f4 0 V = {vdd}*(floor(v(cf)/16) - 2*floor(v(cf)/32))
Bf5 f5 0 V = {vdd}*(floor(v(cf)/32) - 2*floor(v(cf)/64))
Bf6 f6 0 V = {vdd}*(floor(v(cf)/64) - 2*floor(v(cf)/128))
Bf7 f7 0 V = {vdd}*(floor(v(cf)/128) - 2*floor(v(cf)/256))
Bf8 f8 0 V = {vdd}*(floor(v(cf)/256) - 2*floor(v(cf)/512))
XB iref vdd p0 p1 p2 p3 p4 ts0 ts1 ts2 ts3 ts4 ts5 ts6 ts7 tz0 tz1 tz2 tz3 tz4 tz5 tz6 tz7
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 vbp vbn vbpc vbnc vbp2 vbn2 vbp3 vbn3 vmid vmidp vmidn fz vdd 0 bias
Vmf fz vm 0
* pump 1 with UP held on (X1u) and with DN held on (X1d), lock mode; pump 3 with UP3 (X3u: sink leg)
* and with DN3 (X3d: source leg) held on
X1u vdd 0 0 vdd 0 vbp vbn vbpc vbnc o1u vdd 0 cp1
Vm1u o1u vm 0
X1d 0 vdd vdd 0 0 vbp vbn vbpc vbnc o1d vdd 0 cp1
Vm1d o1d vm 0
X3u vdd 0 0 vdd vdd vbp3 vbn3 vbpc vbnc o3u dz3u vdd 0 cp3
Vm3u o3u vm 0
X3d 0 vdd vdd 0 vdd vbp3 vbn3 vbpc vbnc o3d dz3d vdd 0 cp3
Vm3d o3d vm 0
.control
* --- Ip DAC: codes 0..31 ---
dc Vcp 0.5 31.5 1
let ipa = i(Vm1u)*1e6
let ida = -i(Vm1d)*1e6
let ip = vector(32)
let idn = vector(32)
let c = 0
while c < 32
  let ip[c] = ipa[c]
  let idn[c] = ida[c]
  let c = c + 1
end
let st = vector(31)
let c = 0
while c < 31
  let st[c] = 100*(ip[c+1]/ip[c] - 1)
  let c = c + 1
end
let a = ip[0]
let b = ip[16]
let d = ip[31]
let e = idn[16]
let smax = vecmax(st)
let smin = vecmin(st)
let g = smin gt 0
echo "ip_code0_ua = $&a"
echo "ip_code16_ua = $&b"
echo "ip_code31_ua = $&d"
echo "idn1_code16_ua = $&e"
echo "ip_step_max_pct = $&smax"
echo "ip_step_min_pct = $&smin"
echo "ip_monotonic = $&g"
set ipn = "$&b"
set idn1 = "$&e"
* --- trim DACs: TZ = TS = code, 0..255 ---
dc Vct 0.5 255.5 1
let iza = -i(Vm3u)*1e6
let isa = i(Vm3d)*1e6
let iz = vector(256)
let is = vector(256)
let c = 0
while c < 256
  let iz[c] = iza[c]
  let is[c] = isa[c]
  let c = c + 1
end
let sz = vector(255)
let ss = vector(255)
let c = 0
while c < 255
  let sz[c] = iz[c+1] - iz[c]
  let ss[c] = is[c+1] - is[c]
  let c = c + 1
end
let ipn = $ipn
let idn1 = $idn1
* the codes the calibration would need: sink leg at 0.9 Iup1, source leg at 0.9 Idn1
let tz_need = -1
let ts_need = -1
let tgz = 0.9*ipn
let tgs = 0.9*idn1
if iz[255] lt tgz
  let tz_need = 256
end
if is[255] lt tgs
  let ts_need = 256
end
let c = 0
while c < 255
  if (iz[c] le tgz) & (iz[c+1] gt tgz)
    let tz_need = c + (tgz - iz[c])/(iz[c+1] - iz[c])
  end
  if (is[c] le tgs) & (is[c+1] gt tgs)
    let ts_need = c + (tgs - is[c])/(is[c+1] - is[c])
  end
  let c = c + 1
end
let a = iz[0]
let b = iz[128]
let d = iz[255]
let e = 100*vecmax(sz)/ipn
let f = 100*vecmin(sz)/ipn
let g = vecmin(sz) gt 0
echo "tz_code0_ua = $&a"
echo "tz_code128_ua = $&b"
echo "tz_code255_ua = $&d"
echo "tz_step_max_pct_ip = $&e"
echo "tz_step_min_pct_ip = $&f"
echo "tz_monotonic = $&g"
echo "tz_need = $&tz_need"
let a = is[0]
let b = is[128]
let d = is[255]
let e = 100*vecmax(ss)/ipn
let f = 100*vecmin(ss)/ipn
let g = vecmin(ss) gt 0
echo "ts_code0_ua = $&a"
echo "ts_code128_ua = $&b"
echo "ts_code255_ua = $&d"
echo "ts_step_max_pct_ip = $&e"
echo "ts_step_min_pct_ip = $&f"
echo "ts_monotonic = $&g"
echo "ts_need = $&ts_need"
* --- fine trim: 0..511, current into VZ; four sweeps of 128 codes, each from its own operating
* point (one sweep over the 512 codes lost convergence between codes at tt in the first cut) ---
* (vectors live in their sweep's plot: what carries over is held in variables)
set fmax = -1e9
set fmin = 1e9
set flast = 0
foreach k 0 1 2 3
  let c0 = 128*$k + 0.5
  let c1 = 128*$k + 127.5
  dc Vcf $&c0 $&c1 1
  let fi = i(Vmf)*1e9
  let fst_max = $fmax
  let fst_min = $fmin
  if $k > 0
    let d = fi[0] - $flast
    let fst_max = (d gt fst_max) ? d : fst_max
    let fst_min = (d lt fst_min) ? d : fst_min
  end
  let c = 0
  while c < 127
    let d = fi[c+1] - fi[c]
    let fst_max = (d gt fst_max) ? d : fst_max
    let fst_min = (d lt fst_min) ? d : fst_min
    let c = c + 1
  end
  set fmax = "$&fst_max"
  set fmin = "$&fst_min"
  let fl = fi[127]
  set flast = "$&fl"
  let ff = fi[0]
  if $k = 0
    set f0 = "$&ff"
  end
  if $k = 2
    set f256 = "$&ff"
  end
end
let ipn = $ipn
let fst_max = $fmax
let fst_min = $fmin
let g = fst_min gt 0
let h = fst_max*40/ipn
echo "fine_code0_na = $f0"
echo "fine_code256_na = $f256"
echo "fine_code511_na = $flast"
echo "fine_step_max_na = $&fst_max"
echo "fine_step_min_na = $&fst_min"
echo "fine_monotonic = $&g"
echo "fine_step_max_ps = $&h"
echo "dac_done = 1"
.endc
.end
