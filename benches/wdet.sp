wdet: window detector driven by the PFD on its real loads (bench wdet of signoff/alpcap.toml)
* `signoff sim signoff/alpcap.toml wdet --corner tt|ss|ff` (make wdet-tt, wdet-ss, wdet-ff). signoff
* supplies the models, temperature, vdd, rscale, cscale and cwire.
*
* The PFD (spice/pfd.sp) is loaded as in benches/pfd.sp: pumps 1, 2, 3 with their bias and the
* filter (lock mode, PRE high), and the window detector, whose outputs drive kit inverters standing
* for the logic's inputs. REF: 250 MHz, 30 ps edges through 100 ohm; DIV: the same edges and
* impedance, its rising edge moved in each cycle by the list of tools/wdet_div.py (benches/wdet_div.inc,
* 73 cycles: the integer class W1 W0 = 00, EARLY's small offsets and the narrow and wide edges of
* each sign, then the fractional class W1 W0 = 01 the same way). W0 comes from the logic through
* 200 ohm; W1 is reserved and tied low. The window detector has its own supply (Vddw).
* Each cycle's offset is read at the pins (DIV's rising crossing of VDD/2 minus REF's), its class
* (W0) 0.5 ns after REF's edge (W0 changes later in a cycle, after that cycle is latched), and its
* results 5 ps before the next rising edge of REF (where the logic reads them), then again 1.2 ns
* after that edge (held: unchanged by the next cycle's pulses, which come before REF's fall).
* Prints per cycle: offset, class, WIN_N, WIN_W, EARLY. Figures (ps): for each class (int, frac),
* window (n narrow, w wide) and sign, the edge: midway between the largest |offset| read inside and
* the smallest read outside (win_<n|w>_<int|frac>_<pos|neg>_ps), the two signs' mean
* (win_<n|w>_<int|frac>_ps) and the least wide/narrow ratio of a sign (win_ratio_int);
* early_offset_ps: midway between the largest offset read EARLY low and the smallest read high;
* early_band_ps: how far those two overlap (0 when EARLY reads as a clean step);
* ordered_ok (1: every window read as a step in the offset, no inside beyond an outside),
* held_ok, p_wdet_uw (its supply, integer cycles at zero offset), t_end_ns.

.include wdet_div.inc

* --- supplies, ramped over the first 200 ps from zero (uic), as in benches/pfd.sp
Vddp vddp 0 PWL(0 0 200p {vdd})
Vddw vddw 0 PWL(0 0 200p {vdd})
Vdd vdd 0 PWL(0 0 200p {vdd})

* --- REF and DIV (DIV's source Vdivs is in wdet_div.inc)
Vrefs refs 0 PULSE(0 {vdd} 1n 30p 30p 1.97n 4n)
Rref refs ref {100*rscale}
Rdiv divs div {100*rscale}
Rw0 w0s w0 {200*rscale}

* --- the PFD and its loads
Xpfd ref div 0 0 vdd up upb dn dnb up3 up3b dn3 dn3b vddp 0 pfd
xcp1 up upb dn dnb 0 vbp vbn vbpc vbnc vc vdd 0 cp1
xcp2 up upb dn dnb 0 vbp2 vbn2 vz dz vdd 0 cp2
xcp3 up3 up3b dn3 dn3b vdd vbp3 vbn3 vbpc vbnc vz dz vdd 0 cp3
xlf vc vz vdd vdd vmid 0 lf
xbias iref vdd 0 0 0 0 vdd 0 0 0 0 0 0 0 vdd 0 0 0 0 0 0 0 vdd 0 0 0 0 0 0 0 0 vdd
+ vbp vbn vbpc vbnc vbp2 vbn2 vbp3 vbn3 vmid vmidp vmidn vz vdd 0 bias
Virefs irefs 0 10.3
Riref irefs iref 1meg

* --- the block and the logic's inputs
Xwdet up dn ref w0 0 win_n win_w early vddw 0 wdet
xin 0 vdd win_n win_n_l INVx1_ASAP7_75t_R
xiw 0 vdd win_w win_w_l INVx1_ASAP7_75t_R
xie 0 vdd early early_l INVx1_ASAP7_75t_R

.options abstol=1e-10
* step limit: 3 ps, and 2 ps at ff (vdd 0.735 V), where 3 ps runs stopped at one of REF's edges
* ("timestep too small", doc/failures/pfd-bench-timestep.md)
.tran 1p {1n + ncyc*4n} 0 {vdd > 0.72 ? 2p : 3p} uic
.control
save v(ref) v(div) v(w0) v(win_n) v(win_w) v(early) i(vddw) v(vddw)
run
let t_end_ns = time[length(time)-1]*1e9
echo t_end_ns = $&t_end_ns
let vh = v(vddw)[length(time)-1]/2
let ncyc = floor((time[length(time)-1] - 1e-9)/4e-9 + 0.5)
let offs = vector(ncyc)
let cls = vector(ncyc)
let wn = vector(ncyc)
let ww = vector(ncyc)
let we = vector(ncyc)
let held_ok = 1
let k = 0
while k < ncyc
  let kk = k + 1
  meas tran tr when v(ref)=$&vh rise=$&kk
  meas tran td when v(div)=$&vh rise=$&kk
  let offs[k] = (td - tr)*1e12
  let trd = 1e-9 + 4e-9*(k+1) - 5e-12
  let th = trd + 1.2e-9
  meas tran vn find v(win_n) at=$&trd
  meas tran vw find v(win_w) at=$&trd
  meas tran ve find v(early) at=$&trd
  let tcl = 1e-9 + 4e-9*k + 0.5e-9
  meas tran vc find v(w0) at=$&tcl
  let wn[k] = vn gt vh
  let ww[k] = vw gt vh
  let we[k] = ve gt vh
  let cls[k] = vc gt vh
  if k lt ncyc - 1
    meas tran hn find v(win_n) at=$&th
    meas tran hw find v(win_w) at=$&th
    meas tran he find v(early) at=$&th
    if (hn gt vh) ne wn[k]
      let held_ok = 0
    end
    if (hw gt vh) ne ww[k]
      let held_ok = 0
    end
    if (he gt vh) ne we[k]
      let held_ok = 0
    end
  end
  let o = offs[k]
  let a = wn[k]
  let b = ww[k]
  let c = we[k]
  let w = cls[k]
  echo cycle $&k offset_ps $&o class $&w win_n $&a win_w $&b early $&c
  let k = k + 1
end
* --- window edges: for each class, window and sign, the largest |offset| inside and the smallest outside
let ordered_ok = 1
let edges = vector(8)
let j = 0
foreach cl 0 1
  foreach win n w
    foreach sg 1 -1
      let lin = 0
      let lout = 1e6
      let wv = w$win
      let k = 0
      while k < ncyc
        let o = offs[k]*($sg)
        if (cls[k] eq $cl) and (o gt 0.5)
          if wv[k] gt 0.5
            if o gt lin
              let lin = o
            end
          else
            if o lt lout
              let lout = o
            end
          end
        end
        let k = k + 1
      end
      if lin gt lout
        let ordered_ok = 0
      end
      let edges[j] = (lin + lout)/2
      let j = j + 1
    end
  end
end
let win_n_int_pos_ps = edges[0]
let win_n_int_neg_ps = edges[1]
let win_w_int_pos_ps = edges[2]
let win_w_int_neg_ps = edges[3]
let win_n_frac_pos_ps = edges[4]
let win_n_frac_neg_ps = edges[5]
let win_w_frac_pos_ps = edges[6]
let win_w_frac_neg_ps = edges[7]
let win_n_int_ps = (edges[0] + edges[1])/2
let win_w_int_ps = (edges[2] + edges[3])/2
let win_n_frac_ps = (edges[4] + edges[5])/2
let win_w_frac_ps = (edges[6] + edges[7])/2
let win_ratio_int = edges[2]/edges[0]
if edges[3]/edges[1] lt win_ratio_int
  let win_ratio_int = edges[3]/edges[1]
end
echo win_n_int_pos_ps = $&win_n_int_pos_ps
echo win_n_int_neg_ps = $&win_n_int_neg_ps
echo win_w_int_pos_ps = $&win_w_int_pos_ps
echo win_w_int_neg_ps = $&win_w_int_neg_ps
echo win_n_frac_pos_ps = $&win_n_frac_pos_ps
echo win_n_frac_neg_ps = $&win_n_frac_neg_ps
echo win_w_frac_pos_ps = $&win_w_frac_pos_ps
echo win_w_frac_neg_ps = $&win_w_frac_neg_ps
echo win_n_int_ps = $&win_n_int_ps
echo win_w_int_ps = $&win_w_int_ps
echo win_n_frac_ps = $&win_n_frac_ps
echo win_w_frac_ps = $&win_w_frac_ps
echo win_ratio_int = $&win_ratio_int
* --- EARLY: the largest offset read low and the smallest read high, over every cycle
let elo = -1e6
let ehi = 1e6
let k = 0
while k < ncyc
  if we[k] gt 0.5
    if offs[k] lt ehi
      let ehi = offs[k]
    end
  else
    if offs[k] gt elo
      let elo = offs[k]
    end
  end
  let k = k + 1
end
* near zero error EARLY may read either way over a band a few ps wide (a mutex deciding between
* edges a picosecond apart); the fine trim averages EARLY over 512 cycles, so the offset is the
* band's middle and the band is printed beside it
let early_offset_ps = (elo + ehi)/2
let early_band_ps = 0
if elo gt ehi
  let early_band_ps = elo - ehi
end
echo early_offset_ps = $&early_offset_ps  (low up to $&elo, high from $&ehi)
echo early_band_ps = $&early_band_ps
echo ordered_ok = $&ordered_ok
echo held_ok = $&held_ok
* --- power of the window detector alone, integer cycles 0..2 at zero offset
meas tran iw avg i(vddw) from=1n to=13n
let p_wdet_uw = -iw*2*vh*1e6
echo p_wdet_uw = $&p_wdet_uw
.endc
.end
