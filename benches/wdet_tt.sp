wdet_tt: window detector bench (spice/wdet.sp driven by spice/pfd.sp), by tools/spicerun
* REF and DIV at 250 MHz with 20 ps edges through 150 ohm drive the PFD; its UP, DN (loaded by pump
* gates, 0.3 fF each, as in benches/pfd_tt.sp) and REF drive the window detector, W1 W0 = 00.
* DIV is a PWL whose rising edge takes a new offset every reference cycle (positive: DIV after REF):
*   [0, 0, 2, 4, 6, 10, 15, 18, 21, 24, 27, 30, 40, 50, 80, 90, 95, 100, 105, 110, 115, 120, 130, 200, 0, -2, -4, -6, -10, -15, -18, -21, -24, -27, -30, -50, -90, -100, -110, -120, -130, -200]
* Each cycle's results are read 5 ps before the next rising edge of REF (where the logic reads them).
* Prints per cycle: offset, WIN_N, WIN_W, EARLY (1 = high); then win_n_ps, win_w_ps (each window's
* edge: midpoint between the largest offset read inside and the smallest read outside, for each
* sign: _pos, _neg), early_ok (EARLY high for every positive and low for every negative offset),
* held_ok (each output read again 1.2 ns after that rising edge, after the next pulse and before
* REF falls, still has the same value: results change only on REF's falling edge), pls_width_ps
* (the output latches' opening pulse after REF's fall), and t_end_ns.
.include ../spice/pfd.sp
.include ../spice/wdet.sp
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15e-15
.csparam vh={vdd/2}
Vdd vdd 0 {vdd}
* (VSS is the ground node 0)
Vrefs refs 0 PULSE(0 {vdd} 1n 20p 20p 1.5n 4n)
Rref refs ref {150*rscale}
Vdivs divs 0 PWL(0 0 1000p 0 1020p {vdd} 2520p {vdd} 2540p 0 
+ 5000p 0 5020p {vdd} 6520p {vdd} 6540p 0 9002p 0 9022p {vdd} 10522p {vdd} 10542p 0 
+ 13004p 0 13024p {vdd} 14524p {vdd} 14544p 0 17006p 0 17026p {vdd} 18526p {vdd} 18546p 0 
+ 21010p 0 21030p {vdd} 22530p {vdd} 22550p 0 25015p 0 25035p {vdd} 26535p {vdd} 26555p 0 
+ 29018p 0 29038p {vdd} 30538p {vdd} 30558p 0 33021p 0 33041p {vdd} 34541p {vdd} 34561p 0 
+ 37024p 0 37044p {vdd} 38544p {vdd} 38564p 0 41027p 0 41047p {vdd} 42547p {vdd} 42567p 0 
+ 45030p 0 45050p {vdd} 46550p {vdd} 46570p 0 49040p 0 49060p {vdd} 50560p {vdd} 50580p 0 
+ 53050p 0 53070p {vdd} 54570p {vdd} 54590p 0 57080p 0 57100p {vdd} 58600p {vdd} 58620p 0 
+ 61090p 0 61110p {vdd} 62610p {vdd} 62630p 0 65095p 0 65115p {vdd} 66615p {vdd} 66635p 0 
+ 69100p 0 69120p {vdd} 70620p {vdd} 70640p 0 73105p 0 73125p {vdd} 74625p {vdd} 74645p 0 
+ 77110p 0 77130p {vdd} 78630p {vdd} 78650p 0 81115p 0 81135p {vdd} 82635p {vdd} 82655p 0 
+ 85120p 0 85140p {vdd} 86640p {vdd} 86660p 0 89130p 0 89150p {vdd} 90650p {vdd} 90670p 0 
+ 93200p 0 93220p {vdd} 94720p {vdd} 94740p 0 97000p 0 97020p {vdd} 98520p {vdd} 98540p 0 
+ 100998p 0 101018p {vdd} 102518p {vdd} 102538p 0 
+ 104996p 0 105016p {vdd} 106516p {vdd} 106536p 0 
+ 108994p 0 109014p {vdd} 110514p {vdd} 110534p 0 
+ 112990p 0 113010p {vdd} 114510p {vdd} 114530p 0 
+ 116985p 0 117005p {vdd} 118505p {vdd} 118525p 0 
+ 120982p 0 121002p {vdd} 122502p {vdd} 122522p 0 
+ 124979p 0 124999p {vdd} 126499p {vdd} 126519p 0 
+ 128976p 0 128996p {vdd} 130496p {vdd} 130516p 0 
+ 132973p 0 132993p {vdd} 134493p {vdd} 134513p 0 
+ 136970p 0 136990p {vdd} 138490p {vdd} 138510p 0 
+ 140950p 0 140970p {vdd} 142470p {vdd} 142490p 0 
+ 144910p 0 144930p {vdd} 146430p {vdd} 146450p 0 
+ 148900p 0 148920p {vdd} 150420p {vdd} 150440p 0 
+ 152890p 0 152910p {vdd} 154410p {vdd} 154430p 0 
+ 156880p 0 156900p {vdd} 158400p {vdd} 158420p 0 
+ 160870p 0 160890p {vdd} 162390p {vdd} 162410p 0 
+ 164800p 0 164820p {vdd} 166320p {vdd} 166340p 0)
Rdiv divs div {150*rscale}
Xpfd ref div 0 0 vdd up upb dn dnb up3 up3b dn3 dn3b vdd 0 pfd
Cl1 up 0 {0.3f*cscale}
Cl2 upb 0 {0.3f*cscale}
Cl3 dn 0 {0.3f*cscale}
Cl4 dnb 0 {0.3f*cscale}
Cl5 up3 0 {0.3f*cscale}
Cl6 up3b 0 {0.3f*cscale}
Cl7 dn3 0 {0.3f*cscale}
Cl8 dn3b 0 {0.3f*cscale}
Xwdet up dn ref 0 0 win_n win_w early vdd 0 wdet 
* the logic's inputs (kit cell gates)
Cln win_n 0 {0.3f*cscale}
Clw win_w 0 {0.3f*cscale}
Cle early 0 {0.3f*cscale}
.tran 1p 173n 0 2p
.control
run
let t_end_ns = time[length(time)-1]*1e9
echo t_end_ns = $&t_end_ns
* width of the output latches' opening pulse after REF's fall at 2.52 ns
meas tran plsw TRIG v(xwdet.pls) val=$&vh td=2.4n rise=1 TARG v(xwdet.pls) val=$&vh td=2.4n fall=1
let pls_width_ps = plsw*1e12
echo pls_width_ps = $&pls_width_ps
let offs = vector(42)
compose offs values (0) (0) (2) (4) (6) (10) (15) (18) (21) (24) (27) (30) (40) (50) (80) (90) (95) (100) (105) (110) (115) (120) (130) (200) (0) (-2) (-4) (-6) (-10) (-15) (-18) (-21) (-24) (-27) (-30) (-50) (-90) (-100) (-110) (-120) (-130) (-200)
let wn = vector(42)
let ww = vector(42)
let we = vector(42)
let k = 0
let held_ok = 1
while k < 42
  let tr = (1 + 4*(k+1))*1e-9 - 5e-12
  let th = tr + 1.2e-9
  meas tran hn find v(win_n) at=$&th
  meas tran hw find v(win_w) at=$&th
  meas tran he find v(early) at=$&th
  meas tran vn find v(win_n) at=$&tr
  meas tran vw find v(win_w) at=$&tr
  meas tran ve find v(early) at=$&tr
  let a = vn/(2*$&vh)
  let b = vw/(2*$&vh)
  let c = ve/(2*$&vh)
  let o = offs[k]
  if abs(hn/(2*$&vh) - a) > 0.5
    let held_ok = 0
  end
  if abs(hw/(2*$&vh) - b) > 0.5
    let held_ok = 0
  end
  if abs(he/(2*$&vh) - c) > 0.5
    let held_ok = 0
  end
  let wn[k] = a
  let ww[k] = b
  let we[k] = c
  echo cycle $&k offset_ps $&o win_n $&a win_w $&b early $&c
  let k = k + 1
end
* window edges from the reads: per sign, the largest |offset| still inside and the smallest outside
let npos = 22
let k0 = 2
let nin = 0
let nout = 1e6
let win = 0
let wout = 1e6
let k = k0
while k < k0 + npos
  if wn[k] > 0.5
    if offs[k] > nin
      let nin = offs[k]
    end
  else
    if offs[k] < nout
      let nout = offs[k]
    end
  end
  if ww[k] > 0.5
    if offs[k] > win
      let win = offs[k]
    end
  else
    if offs[k] < wout
      let wout = offs[k]
    end
  end
  let k = k + 1
end
let win_n_ps_pos = (nin + nout)/2
let win_w_ps_pos = (win + wout)/2
echo win_n_ps_pos = $&win_n_ps_pos  (inside to $&nin, outside from $&nout)
echo win_w_ps_pos = $&win_w_ps_pos  (inside to $&win, outside from $&wout)
let nin = 0
let nout = 1e6
let win = 0
let wout = 1e6
let k = k0 + npos + 1
let early_ok = 1
while k < 42
  if we[k] > 0.5
    let early_ok = 0
  end
  if wn[k] > 0.5
    if -offs[k] > nin
      let nin = -offs[k]
    end
  else
    if -offs[k] < nout
      let nout = -offs[k]
    end
  end
  if ww[k] > 0.5
    if -offs[k] > win
      let win = -offs[k]
    end
  else
    if -offs[k] < wout
      let wout = -offs[k]
    end
  end
  let k = k + 1
end
let k = k0
while k < k0 + npos
  if we[k] < 0.5
    let early_ok = 0
  end
  let k = k + 1
end
let win_n_ps_neg = (nin + nout)/2
let win_w_ps_neg = (win + wout)/2
echo win_n_ps_neg = $&win_n_ps_neg  (inside to $&nin, outside from $&nout)
echo win_w_ps_neg = $&win_w_ps_neg  (inside to $&win, outside from $&wout)
let win_n_ps = (win_n_ps_pos + win_n_ps_neg)/2
let win_w_ps = (win_w_ps_pos + win_w_ps_neg)/2
echo win_n_ps = $&win_n_ps
echo win_w_ps = $&win_w_ps
echo early_ok = $&early_ok
echo held_ok = $&held_ok
.endc
.end

