wdet_taps_0p7f_2p2f: tap capacitor trial (wdet_tt with the wdet instance's cn1=cn2, cw1=cw2 overridden)
* REF and DIV at 250 MHz with 20 ps edges through 150 ohm drive the PFD; its UP, DN (loaded by pump
* gates, 0.3 fF each, as in benches/pfd_tt.sp) and REF drive the window detector, W1 W0 = 00.
* DIV is a PWL whose rising edge takes a new offset every reference cycle (positive: DIV after REF):
*   [0, 0, 10, 15, 18, 21, 24, 27, 30, 40, 50, 80, 90, 95, 100, 105, 110, 115, 120, 130, 200, 0, -10, -15, -18, -21, -24, -27, -30, -50, -90, -100, -110, -120, -130, -200]
* Each cycle's results are read 5 ps before the next rising edge of REF (where the logic reads them).
* Prints per cycle: offset, WIN_N, WIN_W, EARLY (1 = high); then win_n_ps, win_w_ps (each window's
* edge: midpoint between the largest offset read inside and the smallest read outside, for each
* sign: _pos, _neg), early_ok (EARLY high for every positive and low for every negative offset),
* and t_end_ns.
.include ../../spice/pfd.sp
.include ../../spice/wdet.sp
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15e-15
.csparam vh={vdd/2}
Vdd vdd 0 {vdd}
* (VSS is the ground node 0)
Vrefs refs 0 PULSE(0 {vdd} 1n 20p 20p 1.5n 4n)
Rref refs ref {150*rscale}
Vdivs divs 0 PWL(0 0 1000p 0 1020p {vdd} 2520p {vdd} 2540p 0 
+ 5000p 0 5020p {vdd} 6520p {vdd} 6540p 0 9010p 0 9030p {vdd} 10530p {vdd} 10550p 0 
+ 13015p 0 13035p {vdd} 14535p {vdd} 14555p 0 17018p 0 17038p {vdd} 18538p {vdd} 18558p 0 
+ 21021p 0 21041p {vdd} 22541p {vdd} 22561p 0 25024p 0 25044p {vdd} 26544p {vdd} 26564p 0 
+ 29027p 0 29047p {vdd} 30547p {vdd} 30567p 0 33030p 0 33050p {vdd} 34550p {vdd} 34570p 0 
+ 37040p 0 37060p {vdd} 38560p {vdd} 38580p 0 41050p 0 41070p {vdd} 42570p {vdd} 42590p 0 
+ 45080p 0 45100p {vdd} 46600p {vdd} 46620p 0 49090p 0 49110p {vdd} 50610p {vdd} 50630p 0 
+ 53095p 0 53115p {vdd} 54615p {vdd} 54635p 0 57100p 0 57120p {vdd} 58620p {vdd} 58640p 0 
+ 61105p 0 61125p {vdd} 62625p {vdd} 62645p 0 65110p 0 65130p {vdd} 66630p {vdd} 66650p 0 
+ 69115p 0 69135p {vdd} 70635p {vdd} 70655p 0 73120p 0 73140p {vdd} 74640p {vdd} 74660p 0 
+ 77130p 0 77150p {vdd} 78650p {vdd} 78670p 0 81200p 0 81220p {vdd} 82720p {vdd} 82740p 0 
+ 85000p 0 85020p {vdd} 86520p {vdd} 86540p 0 88990p 0 89010p {vdd} 90510p {vdd} 90530p 0 
+ 92985p 0 93005p {vdd} 94505p {vdd} 94525p 0 96982p 0 97002p {vdd} 98502p {vdd} 98522p 0 
+ 100979p 0 100999p {vdd} 102499p {vdd} 102519p 0 
+ 104976p 0 104996p {vdd} 106496p {vdd} 106516p 0 
+ 108973p 0 108993p {vdd} 110493p {vdd} 110513p 0 
+ 112970p 0 112990p {vdd} 114490p {vdd} 114510p 0 
+ 116950p 0 116970p {vdd} 118470p {vdd} 118490p 0 
+ 120910p 0 120930p {vdd} 122430p {vdd} 122450p 0 
+ 124900p 0 124920p {vdd} 126420p {vdd} 126440p 0 
+ 128890p 0 128910p {vdd} 130410p {vdd} 130430p 0 
+ 132880p 0 132900p {vdd} 134400p {vdd} 134420p 0 
+ 136870p 0 136890p {vdd} 138390p {vdd} 138410p 0 
+ 140800p 0 140820p {vdd} 142320p {vdd} 142340p 0)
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
Xwdet up dn ref 0 0 win_n win_w early vdd 0 wdet cn1=0.7f cn2=0.7f cw1=2.2f cw2=2.2f
* the logic's inputs (kit cell gates)
Cln win_n 0 {0.3f*cscale}
Clw win_w 0 {0.3f*cscale}
Cle early 0 {0.3f*cscale}
.tran 1p 149n 0 2p
.control
run
let t_end_ns = time[length(time)-1]*1e9
echo t_end_ns = $&t_end_ns
let offs = vector(36)
compose offs values (0) (0) (10) (15) (18) (21) (24) (27) (30) (40) (50) (80) (90) (95) (100) (105) (110) (115) (120) (130) (200) (0) (-10) (-15) (-18) (-21) (-24) (-27) (-30) (-50) (-90) (-100) (-110) (-120) (-130) (-200)
let wn = vector(36)
let ww = vector(36)
let we = vector(36)
let k = 0
while k < 36
  let tr = (1 + 4*(k+1))*1e-9 - 5e-12
  meas tran vn find v(win_n) at=$&tr
  meas tran vw find v(win_w) at=$&tr
  meas tran ve find v(early) at=$&tr
  let a = vn/(2*$&vh)
  let b = vw/(2*$&vh)
  let c = ve/(2*$&vh)
  let o = offs[k]
  let wn[k] = a
  let ww[k] = b
  let we[k] = c
  echo cycle $&k offset_ps $&o win_n $&a win_w $&b early $&c
  let k = k + 1
end
* window edges from the reads: per sign, the largest |offset| still inside and the smallest outside
let npos = 19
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
while k < 36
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
.endc
.end

