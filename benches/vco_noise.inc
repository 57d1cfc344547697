* Body of the tuning-path noise bench vco_noise (benches/vco_noise.sp, the ring of spice/vco.sp; the
* candidate's bench vco_noise_vcr used it too until the candidate became spice/vco.sp). The deck that
* includes this sets the parameters k, b, vc (the operating point), instantiates the ring as Xvco on
* these nets with its loads' nets, connects the node that carries the ring's current to Rhold, and
* sets the control variables hnode (that node, as xvco.NODE), tdevs (the tuning path's devices as
* ngspice names their noise, TYPE.xvco.NAME: n for a device, r for a resistor) and tflk (the same
* with _1overf, their flicker parts).
*
* 1. Three transients from a supply ramp at (k, b) with VC = vc - dv, vc, vc + dv: f from OUTN's
*    crossings over four periods after tmeas (the slow corner's start-up is about 3.5 ns), the ring's
*    current node's mean voltage, and KVCO = (f(vc + dv) - f(vc - dv)) / (2 dv).
* 2. .noise from VC (Vvc) to the current into the hold source (Hs: 1 V a A), with that node held
*    at its mean voltage of the run at vc (Rhold 1 mohm; 1 Tohm in the transients): the tuning path's
*    noise current and VC's signal enter the ring at the same node, so their ratio is what the
*    oscillating ring sees. The VC-referred density is the root sum of squares of the tuning-path
*    devices' contributions over the gain, total and flicker (the devices' 1/f parts) apart. The kit's
*    cards set no flicker parameters: BSIM-CMG's defaults stand in for every flicker figure.
* Writes vco_noise.txt and vco_noise_op.txt for benches/vco_noise_jitter.py (the post script), and
* prints f0_ghz, kvco_ghz_per_v, v_hold, i_hold_ma (the hold source's current at the noise point,
* positive into its + node; information only), p_vco_mw (the ring's supply at vc, oscillating),
* tuning_share_1mhz (the tuning path's part of the held current's noise at 1 MHz), vc_load_ff (VC's
* small-signal load at the point, the ring held: the tuning devices' gates, from an ac at 1 MHz).
* The default sparse solver (KLU breaks .noise).

.include ../spice/buf.sp
.include ../spice/div.sp
Vpar_vdd par_vdd 0 {vdd}
Rpar_vdd par_vdd 0 1meg
Vsv vddv 0 DC {vdd} PWL(0 0 100p {vdd})
Vsb vddb 0 DC {vdd} PWL(0 0 100p {vdd})
Vsd vddd 0 DC {vdd} PWL(0 0 100p {vdd})
Vvc VC 0 DC {vc} AC 1
* codes from k and b (bit i of b on Bi)
Vk0 K0 0 {vdd*(k - 2*floor(k/2))}
Vk1 K1 0 {vdd*floor(k/2)}
Vb0 B0 0 {vdd*(b - 2*floor(b/2))}
Vb1 B1 0 {vdd*(floor(b/2) - 2*floor(b/4))}
Vb2 B2 0 {vdd*(floor(b/4) - 2*floor(b/8))}
Vb3 B3 0 {vdd*(floor(b/8) - 2*floor(b/16))}
Vb4 B4 0 {vdd*floor(b/16)}
* the loads of benches/osc.sp: buffer into the spine, divider at modulus 16
Xbuf OUTP OUTN CLKOUT vddb 0 buf
Cspine CLKOUT 0 {20f*cscale}
Rm0 M0 0 1k
Rm1 M1 0 1k
Rm2 M2 0 1k
Rm3 M3 0 1k
Rm4 M4 vddd 1k
Xdiv OUTP OUTN M0 M1 M2 M3 M4 DIVOUT vddd 0 div
Cdivout DIVOUT 0 {2f*cscale}
* hold of the ring's current node (open in the transients) and its current as a voltage
Vhold nh 0 DC 0
Hs nout 0 Vhold 1

.control
set noaskquit
* every vector used after an analysis is made here first (the const plot outlives the analyses')
let res = vector(4)
let fq = vector(3)
let vd = 0
let vh = 0
let vcn = 0
let dvv = 0.01
let j = 0
let vcj = 0
let vhm = 0
let pv = 0
let f0_ghz = 0
let kvco_ghz_per_v = 0
let i_hold_ma = 0
let flat = vector(4)
let zero = vector(4)
let vcn = @vvc[dc]
let vd = @vpar_vdd[dc]
let vh = vd/2
let flat[1] = vd
let flat[2] = 1
let flat[3] = vd
let zero[2] = 1
let j = 0
while j < 3
  let vcj = vcn + (j - 1)*dvv
  alter vvc dc = $&vcj
  tran 1p 6n 0 4p
  let c1 = -1
  let c9 = -1
  meas tran c1 WHEN v(OUTN)=$&vh CROSS=1 TD=4.5n
  meas tran c9 WHEN v(OUTN)=$&vh CROSS=9 TD=4.5n
  let fq[j] = 4e-9/(c9 - c1)
  if j = 1
    meas tran vhmt AVG v($hnode) FROM=$&c1 TO=$&c9
    meas tran ihmt AVG i(vsv) FROM=$&c1 TO=$&c9
    let res[0] = vhmt
    let res[1] = -ihmt*vd*1e3
  end
  let j = j + 1
end
let f0_ghz = fq[1]
let kvco_ghz_per_v = (fq[2] - fq[0])/(2*dvv)
alter vvc dc = $&vcn
let vhm = res[0]
let pv = res[1]
alter vhold dc = $&vhm
alter rhold = 1e-3
* the ring's and the buffer's supplies steady at vdd (an op after a transient takes a PWL's value
* at time 0); the divider's off (its flip-flops have no DC solution from a full supply; it is a
* load on the outputs only, far from the tuning path)
alter @vsv[pwl] = flat
alter @vsb[pwl] = flat
alter @vsd[pwl] = zero
alter vsd dc = 0
op
let res[2] = i(vhold)*1e3
* VC's load at the point: the tuning devices' gates (and all that couples into them) with VS held,
* from the source's current at 1 MHz: C = |Im I| / (2 pi f)
ac lin 1 1meg 1meg
let res[3] = 1e15*abs(imag(i(vvc)))/(2*pi*1e6)
noise v(nout) vvc dec 20 1k 1g 1
* the spectra are the plot before the integrated noise, which is the current one
setplot previous
let gain = onoise_spectrum/inoise_spectrum
let s = 0*frequency
let sf = 0*frequency
foreach d $tdevs
  let s = s + (onoise_$d)^2
end
foreach d $tflk
  let sf = sf + (onoise_$d)^2
end
* each tuning-path device's VC-referred density at 1 MHz (point 60 of the sweep), in nV/sqrt(Hz)
foreach d $tdevs
  let dv = onoise_$d
  let dn = 1e9*dv[60]/gain[60]
  echo "device $d vn_1mhz_nv $&dn"
end
let vntot = sqrt(s)/gain
let vnfl = sqrt(sf)/gain
let share = sqrt(s)/onoise_spectrum
set wr_singlescale = false
wrdata vco_noise.txt vntot vnfl
echo "f0_ghz = $&f0_ghz" > vco_noise_op.txt
echo "kvco_ghz_per_v = $&kvco_ghz_per_v" >> vco_noise_op.txt
let sh1 = share[60]
echo "f0_ghz = $&f0_ghz"
echo "kvco_ghz_per_v = $&kvco_ghz_per_v"
echo "v_hold = $&vhm"
let i_hold_ma = res[2]
echo "i_hold_ma = $&i_hold_ma"
echo "p_vco_mw = $&pv"
echo "tuning_share_1mhz = $&sh1"
let vc_load_ff = res[3]
echo "vc_load_ff = $&vc_load_ff"
.endc
