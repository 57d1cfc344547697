div: multi-modulus divider 7..24 - every extension transition at the corner's top frequency and at 2 GHz; power and delay at 4 GHz, N = 16
* The divider (spice/div.sp) driven as in the loop and loaded by the PFD's DIV input.
* Clock: CKP and CKN from two pulse sources with 20 ps edges (0..VDD) through 200 ohm each.
* Load: the whole PFD (spice/pfd.sp) with DIVOUT on its DIV input, REF at 250 MHz, FUP = FDN = EN3 = 0.
* Modulus: M4..M0 from PWL sources (20 ps edges) through 1 kohm each. The divider loads its modulus
* register at the rising edge of DIVOUT (spice/div.sp states the window); each new modulus is placed
* at the window's earliest point (hh after a DIVOUT rise) or at its latest point (ss_ before the
* next rise), alternately, measured at the pins' mid-swing. The divider has a latency of one output
* cycle: the value set after DIVOUT rise j sets the interval between rises j+1 and j+2.
* Three runs, each its own transient from zero (supply ramp, uic):
*   run 1, 4 GHz, N = 16 held: supply power of the divider (its own VDD source) over 2 output
*          cycles and the delay from a CKP rise to the DIVOUT rise it launches (p_div_mw, t_ck_div_ps);
*   run 2, the corner's top frequency (6.6 GHz at ss, 8 GHz at tt, 9.5 GHz at ff, chosen by the
*          supply: 0.665, 0.70, 0.735 V), and run 3, 2 GHz: the sequence below.
* Each sequence run starts at 16 (all four cells active: doc/failures/div-frozen-top-cell.md), is
* run once to find the second DIVOUT rise (pass A), then again with the modulus changes placed from
* that rise on (pass B; the same transient up to the first change). Every interval between
* consecutive DIVOUT rises is then counted in input periods (its length over the period) and
* compared with the modulus that set it; errors counts the intervals that differ by more than 0.2
* of a period, and a run that stops before its end time counts as 1000 errors.
* Sequence (seq below, 24 intervals after the warm-up): 16 <-> 15 and 24 <-> 7 both ways at both
* window ends (all five bits change); the MASH's -3..+4 around N = 10: 7 <-> 14 both ways, 14 -> 8,
* 8 -> 7, then 7, 9, 13, 11, 12, 10; around N = 20: 17 <-> 24 both ways and 20, 21.
* Cost: about 10 minutes of one core a corner (two thirds in the 2 GHz run, whose maximum step
* is 4 ps: doc/failures/div-bench-timestep.md).
.include ../spice/div.sp
.include ../spice/pfd.sp
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15e-15
* Supply: ramped from 0 in 50 ps (each run starts from zero, uic: the PFD's operating point does not
* converge); VPAR only carries vdd into .control.
VDD VDD 0 PWL(0 0 50p {vdd})
VPAR vpar 0 {vdd}
VSS VSS 0 0
* REF: 250 MHz through 1 kohm with 50 ps edges (the PFD held at REF = 0 stopped the transient)
VREF rf 0 PULSE(0 {vdd} 1.3n 50p 50p 1.95n 4n)
RREF rf REF {1k*rscale}
VDDD VDD VDDD 0
VCP cp 0 PULSE(0 {vdd} 100p 20p 20p 105p 250p)
VCN cn 0 PULSE({vdd} 0 100p 20p 20p 105p 250p)
RCP cp CKP {200*rscale}
RCN cn CKN {200*rscale}
VM0 m0 0 PWL(0 0 1 0)
VM1 m1 0 PWL(0 0 1 0)
VM2 m2 0 PWL(0 0 1 0)
VM3 m3 0 PWL(0 0 1 0)
VM4 m4 0 PWL(0 0 1 0)
RM0 m0 M0 {1k*rscale}
RM1 m1 M1 {1k*rscale}
RM2 m2 M2 {1k*rscale}
RM3 m3 M3 {1k*rscale}
RM4 m4 M4 {1k*rscale}
XDUT CKP CKN M0 M1 M2 M3 M4 DIVOUT VDDD VSS div
XPFD REF DIVOUT VSS VSS VSS UP UPB DN DNB UP3 UP3B DN3 DN3B VDD VSS pfd
* the PFD's outputs carry 1 fF each, for the pump switch gates they drive in the loop (a node with
* only its wire load stops the transient: doc/failures/buf-dummy-node-timestep.md)
CUP UP VSS {1f*cscale}
CUPB UPB VSS {1f*cscale}
CDN DN VSS {1f*cscale}
CDNB DNB VSS {1f*cscale}
CUP3 UP3 VSS {1f*cscale}
CUP3B UP3B VSS {1f*cscale}
CDN3 DN3 VSS {1f*cscale}
CDN3B DN3B VSS {1f*cscale}
* reltol 2e-3: 16 % less wall time, DIVOUT's edges within 0.4 ps of the default (kit-and-tools)
.options reltol=2e-3
.tran 1p 1n
.control
* Vectors made by let belong to the current plot, and each tran makes a new one: the figures kept
* across runs live in the plot "const" (setplot const), and each run's measurements reach it
* through shell variables (set).
set noaskquit
setplot const
let vsup = @VPAR[dc]
let vth = vsup/2
let te = 20e-12
* window ends: earliest point after a DIVOUT rise, latest point before the next (mid-swing)
let hh = 40e-12
let ss_ = 40e-12
let ftop = 8e9
if vsup < 0.68
  let ftop = 6.6e9
end
if vsup > 0.72
  let ftop = 9.5e9
end
* seq[0] = 16 is the warm-up modulus (all four cells active); late[j] = 1 puts the change from
* seq[j] to seq[j+1] at the window's latest point, 0 at its earliest: 24 -> 7, 7 -> 24, 16 -> 15 and
* 15 -> 16 (all five bits change) are each tested at both ends.
compose seq  values 16 15 16 15 16 24 7 24 7 24 14 7 14 8 7 9 13 11 12 10 20 17 24 17 21
compose late values  0  0  1  1  0  0  0  1  1  0  1  0  1  0  1  0  1  0  1  0  1  0  1  0  0
let nseq = length(seq)
let errors_top = 0
let errors_2g = 0
let checked = 0
let pv = vector(7)
let pw = vector(4)
* ---------------- run 1: 4 GHz, N = 16 held: power and delay
let per = 250e-12
let pv[0] = 0
let pv[1] = vsup
let pv[2] = 100e-12
let pv[3] = te
let pv[4] = te
let pv[5] = per/2 - te
let pv[6] = per
alter @VCP[pulse] = pv
let pv[0] = vsup
let pv[1] = 0
alter @VCN[pulse] = pv
let pw[0] = 0
let pw[1] = 0
let pw[2] = 1
let pw[3] = 0
alter @VM0[pwl] = pw
alter @VM1[pwl] = pw
alter @VM2[pwl] = pw
alter @VM3[pwl] = pw
let pw[1] = vsup
let pw[3] = vsup
alter @VM4[pwl] = pw
let tstop = 6*16*per
let tmax = per/40
if tmax > 4e-12
  let tmax = 4e-12
end
tran 1p $&tstop 0 $&tmax uic
meas tran q3 when v(DIVOUT)=$&vth rise=3
meas tran q11 when v(DIVOUT)=$&vth rise=5
meas tran i16 avg i(VDDD) from=$&q3 to=$&q11
let kq = floor((q3 - 100e-12)/per) + 1
meas tran e3 when v(CKP)=$&vth rise=$&kq
let pdm = abs(i16)*vsup*1e3
let tcd = (q3 - e3)*1e12
let r16 = (q11 - q3)/(2*per)
set s1 = "$&pdm"
set s2 = "$&tcd"
set s3 = "$&r16"
setplot const
let p_div_mw = $s1
let t_ck_div_ps = $s2
let ratio_16 = $s3
* ---------------- runs 2 and 3: the sequence at the top frequency and at 2 GHz
let irun = 0
while irun < 2
  let per = 1/ftop
  if irun = 1
    let per = 0.5e-9
  end
  let pv[0] = 0
  let pv[1] = vsup
  let pv[5] = per/2 - te
  let pv[6] = per
  alter @VCP[pulse] = pv
  let pv[0] = vsup
  let pv[1] = 0
  alter @VCN[pulse] = pv
  let pw[1] = 0
  let pw[3] = 0
  alter @VM0[pwl] = pw
  alter @VM1[pwl] = pw
  alter @VM2[pwl] = pw
  alter @VM3[pwl] = pw
  let pw[1] = vsup
  let pw[3] = vsup
  alter @VM4[pwl] = pw
  let tmax = per/40
  if tmax > 4e-12
    let tmax = 4e-12
  end
  * pass A: 16 held, find the second DIVOUT rise
  let tstop = 3*16*per + 0.5e-9
  tran 1p $&tstop 0 $&tmax uic
  meas tran r0m when v(DIVOUT)=$&vth rise=2
  set s1 = "$&r0m"
  setplot const
  let r0 = $s1
  * pass B: interval j (from rise j to rise j+1, counted from r0) carries seq[j]; the change to
  * seq[j+1] is placed inside interval j, at its earliest point (j even) or its latest (j odd).
  * Each bit holds its value from the end of one ramp to the start of the next.
  let npw = 4*nseq
  let x0 = vector(npw)
  let x1 = vector(npw)
  let x2 = vector(npw)
  let x3 = vector(npw)
  let x4 = vector(npw)
  let rj = r0
  let ta = 0
  let j = 0
  while j < nseq
    let sj = seq[j]
    let tc = rj + hh
    if late[j] = 1
      let tc = rj + sj*per - ss_
    end
    let tb = tc - te/2
    if j = nseq - 1
      let tb = rj + 80*per
    end
    let b0 = vsup*(sj - 2*floor(sj/2))
    let b1 = vsup*(floor(sj/2) - 2*floor(sj/4))
    let b2 = vsup*(floor(sj/4) - 2*floor(sj/8))
    let b3 = vsup*(floor(sj/8) - 2*floor(sj/16))
    let b4 = vsup*floor(sj/16)
    let x0[4*j] = ta
    let x0[4*j+1] = b0
    let x0[4*j+2] = tb
    let x0[4*j+3] = b0
    let x1[4*j] = ta
    let x1[4*j+1] = b1
    let x1[4*j+2] = tb
    let x1[4*j+3] = b1
    let x2[4*j] = ta
    let x2[4*j+1] = b2
    let x2[4*j+2] = tb
    let x2[4*j+3] = b2
    let x3[4*j] = ta
    let x3[4*j+1] = b3
    let x3[4*j+2] = tb
    let x3[4*j+3] = b3
    let x4[4*j] = ta
    let x4[4*j+1] = b4
    let x4[4*j+2] = tb
    let x4[4*j+3] = b4
    let ta = tc + te/2
    let rj = rj + sj*per
    let j = j + 1
  end
  alter @VM0[pwl] = x0
  alter @VM1[pwl] = x1
  alter @VM2[pwl] = x2
  alter @VM3[pwl] = x3
  alter @VM4[pwl] = x4
  let tstop = rj + 50*per
  tran 1p $&tstop 0 $&tmax uic
  * count (names used only in this run's plot)
  let tend = time[length(time)-1]
  let nerr = 0
  if tend < tstop - 1e-12
    let nerr = 1000
    echo "run $&irun stopped at $&tend s, before its end"
  end
  let jm = 0
  let kr = 2
  meas tran ra when v(DIVOUT)=$&vth rise=$&kr
  while jm < nseq
    let kr = kr + 1
    meas tran rb when v(DIVOUT)=$&vth rise=$&kr
    let cnt = (rb - ra)/per
    let se = seq[jm]
    if abs(cnt - se) > 0.2
      let nerr = nerr + 1
      echo "misdivision: run $&irun interval $&jm counted $&cnt expected $&se"
    end
    let ra = rb
    let jm = jm + 1
  end
  set s1 = "$&nerr"
  setplot const
  if irun = 0
    let errors_top = $s1
  else
    let errors_2g = $s1
  end
  let checked = checked + nseq
  let irun = irun + 1
end
let errors = errors_top + errors_2g
let f_top_ghz = ftop/1e9
print errors errors_top errors_2g checked f_top_ghz p_div_mw t_ck_div_ps ratio_16
.endc
.end
