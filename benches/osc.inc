* Body of the oscillator benches osc (benches/osc.sp) and osc_tuning (benches/osc_tuning.sp): the
* vco with its loads and the control block described in benches/osc.sp. Each deck sets full first.

.include ../spice/vco.sp
.include ../spice/buf.sp
.include ../spice/div.sp


* parameters read by the control block
Vpar_vdd par_vdd 0 {vdd}
Vpar_full par_full 0 {full}
Rpar_vdd par_vdd 0 1meg
Rpar_full par_full 0 1meg

* supplies (PWL written by the control block), one a block
Vsv vddv 0 PWL(0 0 100p {vdd})
Vsb vddb 0 PWL(0 0 100p {vdd})
Vsd vddd 0 PWL(0 0 100p {vdd})
* VC through 100 ohm, the filter's Cp at the pin
Vvc vcs 0 PWL(0 0.2)
Rvc vcs VC {100*rscale}
Cpvc VC 0 {0.345p*cscale}
* code bits through 200 ohm
Vk0 k0s 0 PWL(0 0)
Vk1 k1s 0 PWL(0 0)
Vb0 b0s 0 PWL(0 0)
Vb1 b1s 0 PWL(0 0)
Vb2 b2s 0 PWL(0 0)
Vb3 b3s 0 PWL(0 0)
Vb4 b4s 0 PWL(0 0)
Rk0 k0s K0 200
Rk1 k1s K1 200
Rb0 b0s B0 200
Rb1 b1s B1 200
Rb2 b2s B2 200
Rb3 b3s B3 200
Rb4 b4s B4 200
Xvco VC B0 B1 B2 B3 B4 K0 K1 OUTP OUTN vddv 0 vco
Xbuf OUTP OUTN CLKOUT vddb 0 buf
Cspine CLKOUT 0 {20f*cscale}
* divider: modulus 16 (M4 tied high through 1 kohm, the others low)
Rm0 M0 0 1k
Rm1 M1 0 1k
Rm2 M2 0 1k
Rm3 M3 0 1k
Rm4 M4 vddd 1k
Xdiv OUTP OUTN M0 M1 M2 M3 M4 DIVOUT vddd 0 div
Cdivout DIVOUT 0 {2f*cscale}

.control
set noaskquit
* every vector used after a transient is made here, before the first one: ngspice keeps these
* (the 'const' plot) across analyses, while a vector made after a transient lives in its plot
let nmax = 700
let wb0 = vector(4)
let wb16 = vector(4)
let wb31 = vector(4)
let pk = vector(nmax)
let pb = vector(nmax)
let pv = vector(nmax)
let pw = vector(nmax)
let pxs = 0*vector(nmax)
let vq = vector(5)
let ts = vector(nmax)
let pvc = vector(4*nmax + 4)
let pk0 = vector(4*nmax + 4)
let pk1 = vector(4*nmax + 4)
let pb0 = vector(4*nmax + 4)
let pb1 = vector(4*nmax + 4)
let pb2 = vector(4*nmax + 4)
let pb3 = vector(4*nmax + 4)
let pb4 = vector(4*nmax + 4)
let psup = vector(6)
let fA = vector(nmax)
let fk16 = vector(4)
let fkb0 = vector(4)
let fkb16 = vector(4)
let fkb31 = vector(4)
let fB = vector(nmax)
let fB5 = vector(nmax)
let vd = 0
let fullmode = 0
let vh = 0
let vlo = 0
let vhi = 0
let vmi = 0
let tr = 0
let tsettle = 0
let tup = 0
let np = 0
let k = 0
let dir = 0
let b = 0
let ww = 0
let j = 0
let jj = 0
let sup_hi = 0
let tt0 = 0
let i = 0
let tstop = 0
let nq = 0
let m = 0
let tsA = 0
let tsB = 0
let kk = 0
let bb = 0
let vk0 = 0
let vk1 = 0
let vb0 = 0
let vb1 = 0
let vb2 = 0
let vb3 = 0
let vb4 = 0
let mm = 0
let pvcA = 0
let pk0A = 0
let pk1A = 0
let pb0A = 0
let pb1A = 0
let pb2A = 0
let pb3A = 0
let pb4A = 0
let ta = 0
let tb = 0
let vv = 0
let ff = 0
let swing1 = 0
let f_low_ghz = 0
let f_high_ghz = 0
let overlap_pct = 0
let coarse_overlap_pct = 0
let min_span_pct = 0
let min_side_pct = 0
let kvco_dev_pct = 0
let f_search_max_ghz = 0
let f0l = 0
let f0m = 0
let f0h = 0
let f15h = 0
let f16l = 0
let f16m = 0
let f30h = 0
let f31l = 0
let f31m = 0
let f31h = 0
let ov = 0
let fprev31h = 0
let fl = 0
let fm = 0
let fh = 0
let span = 0
let slo = 0
let shi = 0
let kv1 = 0
let kv2 = 0
let kvmax = 0
let kvmin = 0
let dev = 0
let inuse = 0
let k4g = 0
let dmin = 0
let dd = 0
let g0 = 0
let g16 = 0
let g31 = 0
let g4 = 0
let b4g = 0
let wwB = 0
let i4g = 0
let bn = 0
let pass = 0
let tcut = 0
let nmeas = 0
let vc_4g = 0
let kvco_4g_ghz_per_v = 0
let kvco_4g_min = 0
let kvco_4g_max = 0
let fsa = 0
let fsb = 0
let va = 0
let vb = 0
let sl = 0
let swing2 = 0
let f4g_ghz = 0
let p_vco_mw = 0
let p_buf_mw = 0
let p_div_mw = 0
let swing_pct = 0
let duty_pct = 0
let pn_skew_ps = 0
let per = 0
let k4gv = 0
let b4gv = 0
let rz_kohm = 0
let t_start_ns = 0
let swing_start_pct = 0
let su1v = -1
let iclk = -1
let fclk = 0
let clk_f_ghz = 0
let clk_swing_pct = -1
let vd = @vpar_vdd[dc]
let fullmode = @vpar_full[dc]
let vh = vd/2
let vlo = 0.2
let vhi = vd - 0.2
let vmi = vd/2
let tr = 20e-12
let tsettle = 0.4e-9
* a coarse-code change settles the header segment's gate through its pass device: more time
let tcoarse = 0.7e-9
* windows for 2 periods at the slowest corner (ss, its slowest temperature end) at VC = 0.2 V, by
* coarse code: bands 0, 16, 31 (the ring tuned through a resistor, 2026-12-21: its codes at ss are
* slower than the mirror-fed ring's, for which these were 1.6 periods)
let wb0 = vector(4)
let wb16 = vector(4)
let wb31 = vector(4)
let wb0[0] = 2.35e-9
let wb0[1] = 2.2e-9
let wb0[2] = 1.65e-9
let wb0[3] = 1.45e-9
let wb16[0] = 1.9e-9
let wb16[1] = 1.45e-9
let wb16[2] = 1.07e-9
let wb16[3] = 0.93e-9
let wb31[0] = 1.0e-9
let wb31[1] = 0.74e-9
let wb31[2] = 0.57e-9
let wb31[3] = 0.5e-9
* start-up dwell; its last tsu seconds measure f_low (1.5 periods of the lowest band at ss -40 C,
* 0.55 GHz for the ring tuned through a resistor)
let tup = 5.5e-9
let tsu = 3.2e-9
* ---------------------------------------------------------------- schedule A
let pk = vector(nmax)
let pb = vector(nmax)
let pv = vector(nmax)
let pw = vector(nmax)
let np = 0
* start-up point: k0 b0 at 0.2 V (window after the start-up dwell)
let pk[np] = 0
let pb[np] = 0
let pv[np] = vlo
let pw[np] = tup
let np = np + 1
if fullmode < 0.5
  let k = 0
  while k < 4
    * band 0: 0.2 (skipped for k0: the start-up point), mid, top
    if k > 0
      let pk[np] = k
      let pb[np] = 0
      let pv[np] = vlo
      let pw[np] = wb0[k]
      let pxs[np] = tcoarse
      let np = np + 1
    end
    let pk[np] = k
    let pb[np] = 0
    let pv[np] = vmi
    let pw[np] = wb0[k]
    let np = np + 1
    let pk[np] = k
    let pb[np] = 0
    let pv[np] = vhi
    let pw[np] = wb0[k]
    let np = np + 1
    * band 15 at the top, band 16 at the bottom and mid
    let pk[np] = k
    let pb[np] = 15
    let pv[np] = vhi
    let pw[np] = wb16[k]
    let np = np + 1
    let pk[np] = k
    let pb[np] = 16
    let pv[np] = vlo
    let pw[np] = wb16[k]
    let np = np + 1
    let pk[np] = k
    let pb[np] = 16
    let pv[np] = vmi
    let pw[np] = wb16[k]
    let np = np + 1
    * band 30 at the top, band 31 top, mid, bottom
    let pk[np] = k
    let pb[np] = 30
    let pv[np] = vhi
    let pw[np] = wb31[k]
    let np = np + 1
    let pk[np] = k
    let pb[np] = 31
    let pv[np] = vhi
    let pw[np] = wb31[k]
    let np = np + 1
    let pk[np] = k
    let pb[np] = 31
    let pv[np] = vmi
    let pw[np] = wb31[k]
    let np = np + 1
    let pk[np] = k
    let pb[np] = 31
    let pv[np] = vlo
    let pw[np] = wb31[k]
    let np = np + 1
    let k = k + 1
  end
else
  * full sweep: every band of every coarse code at five VC points, snaking in VC
  let vq = vector(5)
  let vq[0] = vlo
  let vq[1] = vlo + (vhi - vlo)/4
  let vq[2] = vmi
  let vq[3] = vhi - (vhi - vlo)/4
  let vq[4] = vhi
  let dir = 1
  let k = 0
  while k < 4
    let b = 0
    while b < 32
      let ww = wb0[k] + (wb31[k] - wb0[k])*b/31
      let j = 0
      while j < 5
        let jj = j
        if dir < 0
          let jj = 4 - j
        end
        let pk[np] = k
        let pb[np] = b
        let pv[np] = vq[jj]
        let pw[np] = ww
        if k > 0
          if b = 0
            if j = 0
              let pxs[np] = tcoarse
            end
          end
        end
        let np = np + 1
        let j = j + 1
      end
      let dir = -dir
      let b = b + 1
    end
    let k = k + 1
  end
end
* ---------------------------------------------------------------- build the sources and run
* (the same block builds schedule B below; ngspice's control language has no functions)
let sup_hi = vd
let ts = vector(nmax)
let tt0 = 0
let i = 0
while i < np
  let ts[i] = tt0
  let tt0 = tt0 + pw[i] + tsettle + pxs[i]
  let i = i + 1
end
let tstop = tt0 + 0.2e-9
let nq = 2*np + 2
let pvc = vector(2*nq)
let pk0 = vector(2*nq)
let pk1 = vector(2*nq)
let pb0 = vector(2*nq)
let pb1 = vector(2*nq)
let pb2 = vector(2*nq)
let pb3 = vector(2*nq)
let pb4 = vector(2*nq)
let psup = vector(6)
let psup[0] = 0
let psup[1] = 0
let psup[2] = 100e-12
let psup[3] = vd
let psup[4] = tstop + 1e-9
let psup[5] = vd
* point i: from ts[i] to ts[i]+tr its values move to point i's; the first point's bits rise with
* the supply ramp
let m = 0
let i = 0
while i < np
  let tsA = ts[i]
  let tsB = ts[i] + tr
  if i = 0
    let tsB = 100e-12
  end
  let kk = pk[i]
  let bb = pb[i]
  let vk0 = (kk - 2*floor(kk/2))*vd
  let vk1 = floor(kk/2)*vd
  let vb0 = (bb - 2*floor(bb/2))*vd
  let vb1 = (floor(bb/2) - 2*floor(bb/4))*vd
  let vb2 = (floor(bb/4) - 2*floor(bb/8))*vd
  let vb3 = (floor(bb/8) - 2*floor(bb/16))*vd
  let vb4 = floor(bb/16)*vd
  if i = 0
    let pvc[m] = 0
    let pvc[m+1] = pv[0]
    let pk0[m] = 0
    let pk0[m+1] = 0
    let pk1[m] = 0
    let pk1[m+1] = 0
    let pb0[m] = 0
    let pb0[m+1] = 0
    let pb1[m] = 0
    let pb1[m+1] = 0
    let pb2[m] = 0
    let pb2[m+1] = 0
    let pb3[m] = 0
    let pb3[m+1] = 0
    let pb4[m] = 0
    let pb4[m+1] = 0
  else
    let pvc[m] = tsA
    let pvc[m+1] = pvc[m-1]
    let pk0[m] = tsA
    let pk0[m+1] = pk0[m-1]
    let pk1[m] = tsA
    let pk1[m+1] = pk1[m-1]
    let pb0[m] = tsA
    let pb0[m+1] = pb0[m-1]
    let pb1[m] = tsA
    let pb1[m+1] = pb1[m-1]
    let pb2[m] = tsA
    let pb2[m+1] = pb2[m-1]
    let pb3[m] = tsA
    let pb3[m+1] = pb3[m-1]
    let pb4[m] = tsA
    let pb4[m+1] = pb4[m-1]
  end
  let pvc[m+2] = tsB
  let pvc[m+3] = pv[i]
  let pk0[m+2] = tsB
  let pk0[m+3] = vk0
  let pk1[m+2] = tsB
  let pk1[m+3] = vk1
  let pb0[m+2] = tsB
  let pb0[m+3] = vb0
  let pb1[m+2] = tsB
  let pb1[m+3] = vb1
  let pb2[m+2] = tsB
  let pb2[m+3] = vb2
  let pb3[m+2] = tsB
  let pb3[m+3] = vb3
  let pb4[m+2] = tsB
  let pb4[m+3] = vb4
  let m = m + 4
  let i = i + 1
end
let pvc[m] = tstop + 1e-9
let pvc[m+1] = pvc[m-1]
let pk0[m] = tstop + 1e-9
let pk0[m+1] = pk0[m-1]
let pk1[m] = tstop + 1e-9
let pk1[m+1] = pk1[m-1]
let pb0[m] = tstop + 1e-9
let pb0[m+1] = pb0[m-1]
let pb1[m] = tstop + 1e-9
let pb1[m+1] = pb1[m-1]
let pb2[m] = tstop + 1e-9
let pb2[m+1] = pb2[m-1]
let pb3[m] = tstop + 1e-9
let pb3[m+1] = pb3[m-1]
let pb4[m] = tstop + 1e-9
let pb4[m+1] = pb4[m-1]
let mm = m + 1
let pvcA = pvc[0,mm]
let pk0A = pk0[0,mm]
let pk1A = pk1[0,mm]
let pb0A = pb0[0,mm]
let pb1A = pb1[0,mm]
let pb2A = pb2[0,mm]
let pb3A = pb3[0,mm]
let pb4A = pb4[0,mm]
alter @vsv[pwl] = psup
alter @vsb[pwl] = psup
alter @vsd[pwl] = psup
alter @vvc[pwl] = pvcA
alter @vk0[pwl] = pk0A
alter @vk1[pwl] = pk1A
alter @vb0[pwl] = pb0A
alter @vb1[pwl] = pb1A
alter @vb2[pwl] = pb2A
alter @vb3[pwl] = pb3A
alter @vb4[pwl] = pb4A
save v(OUTP) v(OUTN) v(CLKOUT) vsv#branch vsb#branch vsd#branch
echo "run A: $&np dwells, $&tstop s"
* Largest step 3 ps: with 5 ps the 160-device divider's TSPC first cell (its load here) stopped three of
* the nine corner and temperature runs of the clean-clone CI check, 2026-12-21 (doc/failures/osc-step-lean-divider.md);
* with 4 ps the ring tuned through a resistor stopped at ff -40 C in coarse 3, band 31 at 12.4 GHz
* (doc/failures/vco-ff-cold-stops.md; 3 and 2 ps ran through, f within 0.2 % of each other)
tran 1p $&tstop 0 3p
* ---------------------------------------------------------------- measure A
let fA = vector(nmax)
let i = 0
while i < np
  let ta = ts[i] + tsettle + pxs[i]
  if i = 0
    let ta = ts[0] + pw[0] - tsu
  end
  let tb = ts[i] + tsettle + pxs[i] + pw[i]
  let fA[i] = -1
  let c1 = -1
  let c3 = -1
  let c5 = -1
  meas tran c1 WHEN v(OUTN)=$&vh CROSS=1 TD=$&ta
  meas tran c3 WHEN v(OUTN)=$&vh CROSS=3 TD=$&ta
  meas tran c5 WHEN v(OUTN)=$&vh CROSS=5 TD=$&ta
  if c3 > 0
    if c3 <= tb
      let fA[i] = 1e-9/(c3 - c1)
    end
  end
  if c5 > 0
    if c5 <= tb
      let fA[i] = 2e-9/(c5 - c1)
    end
  end
  if fullmode > 0.5
    let kk = pk[i]
    let bb = pb[i]
    let vv = pv[i]
    let ff = fA[i]
    echo "tune k= $&kk b= $&bb vc= $&vv f_ghz= $&ff"
  end
  let i = i + 1
end
* the buffer at the fastest dwell up to 6 GHz (the range's top with its 10 % and more): CLKOUT's swing
let iclk = -1
let fclk = 0
let i = 0
while i < np
  if fA[i] <= 6
    if fA[i] > fclk
      let fclk = fA[i]
      let iclk = i
    end
  end
  let i = i + 1
end
let clk_f_ghz = fclk
let clk_swing_pct = -1
if iclk >= 0
  let ta = ts[iclk] + tsettle + pxs[iclk]
  let tb = ts[iclk] + tsettle + pxs[iclk] + pw[iclk]
  meas tran ckx MAX v(CLKOUT) FROM=$&ta TO=$&tb
  meas tran ckn MIN v(CLKOUT) FROM=$&ta TO=$&tb
  let clk_swing_pct = 100*(ckx - ckn)/vd
end
* start-up 1: fourth rising crossing after the ramp began; swing in the first window
let su1 = -1
meas tran su1 WHEN v(OUTP)=$&vh RISE=4
let ta = pw[0] - tsu
let tb = pw[0]
meas tran sw1x MAX v(OUTP) FROM=$&ta TO=$&tb
meas tran sw1n MIN v(OUTP) FROM=$&ta TO=$&tb
let swing1 = 100*(sw1x - sw1n)/vd
let su1v = su1
* ---------------------------------------------------------------- table of A (normal mode)
* f(k, b, vc) from the points; index of a (k, b, vc) point is found by search
let f_low_ghz = fA[0]
let f_high_ghz = -1
let overlap_pct = 1000
let coarse_overlap_pct = 1000
let min_span_pct = 1000
let min_side_pct = 1000
let kvco_dev_pct = 0
let fk16 = vector(4)
let fkb0 = vector(4)
let fkb16 = vector(4)
let fkb31 = vector(4)
let f_search_max_ghz = 0
if fullmode < 0.5
  let k = 0
  while k < 4
    * gather this coarse code's points
    let f0l = -1
    let f0m = -1
    let f0h = -1
    let f15h = -1
    let f16l = -1
    let f16m = -1
    let f30h = -1
    let f31l = -1
    let f31m = -1
    let f31h = -1
    let i = 0
    while i < np
      if pk[i] = k
        let bb = pb[i]
        let vv = pv[i]
        if bb = 0
          if vv = vlo
            let f0l = fA[i]
          end
          if vv = vmi
            let f0m = fA[i]
          end
          if vv = vhi
            let f0h = fA[i]
          end
        end
        if bb = 15
          let f15h = fA[i]
        end
        if bb = 16
          if vv = vlo
            let f16l = fA[i]
          end
          if vv = vmi
            let f16m = fA[i]
          end
        end
        if bb = 30
          let f30h = fA[i]
        end
        if bb = 31
          if vv = vlo
            let f31l = fA[i]
          end
          if vv = vmi
            let f31m = fA[i]
          end
          if vv = vhi
            let f31h = fA[i]
          end
        end
      end
      let i = i + 1
    end
    let fkb0[k] = f0m
    let fkb16[k] = f16m
    let fkb31[k] = f31m
    if f16m > f_search_max_ghz
      let f_search_max_ghz = f16m
    end
    if k = 3
      let f_high_ghz = f31h
    end
    * overlaps of adjacent bands (15 -> 16, 30 -> 31)
    let ov = 100*(f15h/f16l - 1)
    if ov < overlap_pct
      let overlap_pct = ov
    end
    let ov = 100*(f30h/f31l - 1)
    if ov < overlap_pct
      let overlap_pct = ov
    end
    if k > 0
      let ov = 100*(fprev31h/f0l - 1)
      if ov < coarse_overlap_pct
        let coarse_overlap_pct = ov
      end
    end
    let fprev31h = f31h
    * bands 0 and 31: span, sides, KVCO halves
    foreach which 0 31
      if $which = 0
        let fl = f0l
        let fm = f0m
        let fh = f0h
      else
        let fl = f31l
        let fm = f31m
        let fh = f31h
      end
      let span = 100*(fh - fl)/fm
      let slo = 100*(fm - fl)/fm
      let shi = 100*(fh - fm)/fm
      let kv1 = (fm - fl)/(vmi - vlo)
      let kv2 = (fh - fm)/(vhi - vmi)
      let kvmax = kv1
      let kvmin = kv2
      if kv2 > kv1
        let kvmax = kv2
        let kvmin = kv1
      end
      let dev = 100*(kvmax - kvmin)/(kvmax + kvmin)
      let inuse = 0
      if fm >= 2.27
        if fm <= 5.5
          let inuse = 1
        end
      end
      echo "band k= $&k b= $which f_lo= $&fl f_mid= $&fm f_hi= $&fh span_pct= $&span side_lo_pct= $&slo side_hi_pct= $&shi kvco_min= $&kvmin kvco_max= $&kvmax in_use= $&inuse"
      if inuse > 0.5
        if span < min_span_pct
          let min_span_pct = span
        end
        if slo < min_side_pct
          let min_side_pct = slo
        end
        if shi < min_side_pct
          let min_side_pct = shi
        end
        if dev > kvco_dev_pct
          let kvco_dev_pct = dev
        end
      end
    end
    echo "band k= $&k b= 16 f_lo= $&f16l f_mid= $&f16m"
    echo "step k= $&k b15_hi= $&f15h b16_lo= $&f16l b30_hi= $&f30h b31_lo= $&f31l"
    let k = k + 1
  end
end
* ---------------------------------------------------------------- schedule B
* coarse code nearest 4 GHz at band 16, mid-VC; the band nearest 4 GHz from 1/f linear in b
let k4g = 0
let dmin = 1000
let k = 0
while k < 4
  if fkb16[k] > 0
    let dd = abs(ln(fkb16[k]/4))
    if dd < dmin
      let dmin = dd
      let k4g = k
    end
  end
  let k = k + 1
end
if fullmode > 0.5
  * full mode has no b16 table: use the tuning table
  let i = 0
  while i < np
    if pb[i] = 16
      if pv[i] = vmi
        let dd = abs(ln(abs(fA[i])/4 + 1e-6))
        if dd < dmin
          let dmin = dd
          let k4g = pk[i]
        end
      end
    end
    let i = i + 1
  end
  let i = 0
  while i < np
    if pk[i] = k4g
      if pv[i] = vmi
        if pb[i] = 0
          let fkb0[k4g] = fA[i]
        end
        if pb[i] = 16
          let fkb16[k4g] = fA[i]
        end
        if pb[i] = 31
          let fkb31[k4g] = fA[i]
        end
      end
    end
    let i = i + 1
  end
end
let g0 = 1/fkb0[k4g]
let g16 = 1/fkb16[k4g]
let g31 = 1/fkb31[k4g]
let g4 = 0.25
if g4 >= g16
  let b4g = 16*(g0 - g4)/(g0 - g16)
else
  let b4g = 16 + 15*(g16 - g4)/(g16 - g31)
end
let b4g = floor(b4g + 0.5)
if b4g < 3
  let b4g = 3
end
if b4g > 28
  let b4g = 28
end
let pxs = 0*vector(nmax)
let np = 0
let pk[np] = 0
let pb[np] = 0
let pv[np] = vhi
let pw[np] = tup
let np = np + 1
let vq = vector(5)
let vq[0] = vhi
let vq[1] = vhi - (vhi - vlo)/4
let vq[2] = vmi
let vq[3] = vlo + (vhi - vlo)/4
let vq[4] = vlo
let wwB = wb0[k4g] + (wb31[k4g] - wb0[k4g])*b4g/31
let j = 0
while j < 5
  let pk[np] = k4g
  let pb[np] = b4g
  let pv[np] = vq[j]
  let pw[np] = wwB
  if j = 0
    let pxs[np] = tcoarse
  end
  let np = np + 1
  let j = j + 1
end
* the 4 GHz point's VC is set after a first pass; hold a place for it (index 6)
let i4g = np
let pk[np] = k4g
let pb[np] = b4g
let pv[np] = vmi
let pw[np] = 1.2e-9
let np = np + 1
foreach off -3 3
  let bn = b4g + $off
  let jj = 0
  while jj < 3
    let pk[np] = k4g
    let pb[np] = bn
    if jj = 0
      let pv[np] = vlo
    end
    if jj = 1
      let pv[np] = vmi
    end
    if jj = 2
      let pv[np] = vhi
    end
    if $off > 0
      if jj = 0
        let pv[np] = vhi
      end
      if jj = 2
        let pv[np] = vlo
      end
    end
    let pw[np] = wb0[k4g] + (wb31[k4g] - wb0[k4g])*bn/31
    let np = np + 1
    let jj = jj + 1
  end
end
* VC for 4 GHz cannot be known before B runs: B runs twice, the second time with the 4 GHz point's
* VC from the first pass's five-point table (the same schedule otherwise)
let pass = 0
while pass < 2
  let ts = vector(nmax)
  let tt0 = 0
  let i = 0
  while i < np
    let ts[i] = tt0
    let tt0 = tt0 + pw[i] + tsettle + pxs[i]
    let i = i + 1
  end
  let tstop = tt0 + 0.2e-9
  let psup[4] = tstop + 1e-9
  let m = 0
  let i = 0
  while i < np
    let tsA = ts[i]
    let tsB = ts[i] + tr
    if i = 0
      let tsB = 100e-12
    end
    let kk = pk[i]
    let bb = pb[i]
    let vk0 = (kk - 2*floor(kk/2))*vd
    let vk1 = floor(kk/2)*vd
    let vb0 = (bb - 2*floor(bb/2))*vd
    let vb1 = (floor(bb/2) - 2*floor(bb/4))*vd
    let vb2 = (floor(bb/4) - 2*floor(bb/8))*vd
    let vb3 = (floor(bb/8) - 2*floor(bb/16))*vd
    let vb4 = floor(bb/16)*vd
    if i = 0
      let pvc[m] = 0
      let pvc[m+1] = pv[0]
      let pk0[m] = 0
      let pk0[m+1] = 0
      let pk1[m] = 0
      let pk1[m+1] = 0
      let pb0[m] = 0
      let pb0[m+1] = 0
      let pb1[m] = 0
      let pb1[m+1] = 0
      let pb2[m] = 0
      let pb2[m+1] = 0
      let pb3[m] = 0
      let pb3[m+1] = 0
      let pb4[m] = 0
      let pb4[m+1] = 0
    else
      let pvc[m] = tsA
      let pvc[m+1] = pvc[m-1]
      let pk0[m] = tsA
      let pk0[m+1] = pk0[m-1]
      let pk1[m] = tsA
      let pk1[m+1] = pk1[m-1]
      let pb0[m] = tsA
      let pb0[m+1] = pb0[m-1]
      let pb1[m] = tsA
      let pb1[m+1] = pb1[m-1]
      let pb2[m] = tsA
      let pb2[m+1] = pb2[m-1]
      let pb3[m] = tsA
      let pb3[m+1] = pb3[m-1]
      let pb4[m] = tsA
      let pb4[m+1] = pb4[m-1]
    end
    let pvc[m+2] = tsB
    let pvc[m+3] = pv[i]
    let pk0[m+2] = tsB
    let pk0[m+3] = vk0
    let pk1[m+2] = tsB
    let pk1[m+3] = vk1
    let pb0[m+2] = tsB
    let pb0[m+3] = vb0
    let pb1[m+2] = tsB
    let pb1[m+3] = vb1
    let pb2[m+2] = tsB
    let pb2[m+3] = vb2
    let pb3[m+2] = tsB
    let pb3[m+3] = vb3
    let pb4[m+2] = tsB
    let pb4[m+3] = vb4
    let m = m + 4
    let i = i + 1
  end
  let pvc[m] = tstop + 1e-9
  let pvc[m+1] = pvc[m-1]
  let pk0[m] = tstop + 1e-9
  let pk0[m+1] = pk0[m-1]
  let pk1[m] = tstop + 1e-9
  let pk1[m+1] = pk1[m-1]
  let pb0[m] = tstop + 1e-9
  let pb0[m+1] = pb0[m-1]
  let pb1[m] = tstop + 1e-9
  let pb1[m+1] = pb1[m-1]
  let pb2[m] = tstop + 1e-9
  let pb2[m+1] = pb2[m-1]
  let pb3[m] = tstop + 1e-9
  let pb3[m+1] = pb3[m-1]
  let pb4[m] = tstop + 1e-9
  let pb4[m+1] = pb4[m-1]
  let mm = m + 1
  let pvcA = pvc[0,mm]
  let pk0A = pk0[0,mm]
  let pk1A = pk1[0,mm]
  let pb0A = pb0[0,mm]
  let pb1A = pb1[0,mm]
  let pb2A = pb2[0,mm]
  let pb3A = pb3[0,mm]
  let pb4A = pb4[0,mm]
  alter @vsv[pwl] = psup
  alter @vsb[pwl] = psup
  alter @vsd[pwl] = psup
  alter @vvc[pwl] = pvcA
  alter @vk0[pwl] = pk0A
  alter @vk1[pwl] = pk1A
  alter @vb0[pwl] = pb0A
  alter @vb1[pwl] = pb1A
  alter @vb2[pwl] = pb2A
  alter @vb3[pwl] = pb3A
  alter @vb4[pwl] = pb4A
  if pass = 0
    * first pass: only the start-up and the five-point table
    let tcut = ts[i4g]
    tran 1p $&tcut 0 3p
  else
    tran 1p $&tstop 0 3p
  end
  let fB = vector(nmax)
  let nmeas = np
  if pass = 0
    let nmeas = i4g
  end
  let i = 0
  while i < nmeas
    let ta = ts[i] + tsettle + pxs[i]
    if i = 0
      let ta = ts[0] + pw[0] - tsu
    end
    let tb = ts[i] + tsettle + pxs[i] + pw[i]
    let fB[i] = -1
    let c1 = -1
    let c3 = -1
    let c5 = -1
    meas tran c1 WHEN v(OUTN)=$&vh CROSS=1 TD=$&ta
    meas tran c3 WHEN v(OUTN)=$&vh CROSS=3 TD=$&ta
    meas tran c5 WHEN v(OUTN)=$&vh CROSS=5 TD=$&ta
    if c3 > 0
      if c3 <= tb
        let fB[i] = 1e-9/(c3 - c1)
      end
    end
    if c5 > 0
      if c5 <= tb
        let fB[i] = 2e-9/(c5 - c1)
      end
    end
    let i = i + 1
  end
  if pass = 0
    * VC at 4 GHz on the five-point table (points 1..5, VC falling), and the gain there
    let vc_4g = -1
    let kvco_4g_ghz_per_v = -1
    let kvco_4g_min = 1000
    let kvco_4g_max = 0
    let j = 1
    while j < 5
      let fsa = fB[j + 1]
      let fsb = fB[j]
      let va = pv[j + 1]
      let vb = pv[j]
      let sl = (fsb - fsa)/(vb - va)
      if sl < kvco_4g_min
        let kvco_4g_min = sl
      end
      if sl > kvco_4g_max
        let kvco_4g_max = sl
      end
      if fsa <= 4
        if fsb >= 4
          let vc_4g = va + (4 - fsa)/sl
          let kvco_4g_ghz_per_v = sl
        end
      end
      let j = j + 1
    end
    if vc_4g < 0
      let vc_4g = vmi
    end
    let pv[i4g] = vc_4g
    let fB5 = fB
  end
  let pass = pass + 1
end
* start-up 2
let su2 = -1
meas tran su2 WHEN v(OUTP)=$&vh RISE=4
let ta = pw[0] - tsu
let tb = pw[0]
meas tran sw2x MAX v(OUTP) FROM=$&ta TO=$&tb
meas tran sw2n MIN v(OUTP) FROM=$&ta TO=$&tb
let swing2 = 100*(sw2x - sw2n)/vd
* the 4 GHz point: power, swing, duty, OUTP/OUTN phase
let ta = ts[i4g] + tsettle
let tb = ts[i4g] + tsettle + pw[i4g]
let f4g_ghz = fB[i4g]
let r1 = -1
let r3 = -1
meas tran r1 WHEN v(OUTP)=$&vh RISE=1 TD=$&ta
meas tran r3 WHEN v(OUTP)=$&vh RISE=3 TD=$&ta
meas tran fl1 WHEN v(OUTP)=$&vh FALL=1 TD=$&r1
meas tran nf1 WHEN v(OUTN)=$&vh FALL=1 TD=$&r1
meas tran iv AVG i(vsv) FROM=$&r1 TO=$&r3
meas tran ib AVG i(vsb) FROM=$&r1 TO=$&r3
meas tran idv AVG i(vsd) FROM=$&r1 TO=$&r3
meas tran ox MAX v(OUTP) FROM=$&r1 TO=$&r3
meas tran on MIN v(OUTP) FROM=$&r1 TO=$&r3
let p_vco_mw = -iv*vd*1e3
let p_buf_mw = -ib*vd*1e3
let p_div_mw = -idv*vd*1e3
let swing_pct = 100*(ox - on)/vd
let duty_pct = 200*(fl1 - r1)/(r3 - r1)
* OUTN's fall nearest OUTP's rise, in ps (a half period late or early means common mode)
let pn_skew_ps = (nf1 - r1)*1e12
let per = (r3 - r1)/2
if pn_skew_ps > per*1e12/2
  let pn_skew_ps = pn_skew_ps - per*1e12
end
let k4gv = k4g
let b4gv = b4g
let rz_kohm = 11/kvco_4g_ghz_per_v
let t_start_ns = su1v*1e9
if su2*1e9 > t_start_ns
  let t_start_ns = su2*1e9
end
if su1v < 0
  let t_start_ns = 1000
end
if su2 < 0
  let t_start_ns = 1000
end
let swing_start_pct = swing1
if swing2 < swing1
  let swing_start_pct = swing2
end
* the table for the loop model: coarse k4g, bands b4g - 3, b4g, b4g + 3
let j = 1
while j < 6
  let vv = pv[j]
  let ff = fB5[j]
  echo "model k= $&k4gv b= $&b4gv vc= $&vv f_ghz= $&ff"
  let j = j + 1
end
let i = i4g + 1
while i < np
  let bb = pb[i]
  let vv = pv[i]
  let ff = fB[i]
  echo "model k= $&k4gv b= $&bb vc= $&vv f_ghz= $&ff"
  let i = i + 1
end
* ---------------------------------------------------------------- figures
echo "f_low_ghz = $&f_low_ghz"
if fullmode < 0.5
  echo "f_high_ghz = $&f_high_ghz"
  echo "overlap_pct = $&overlap_pct"
  echo "coarse_overlap_pct = $&coarse_overlap_pct"
  echo "min_span_pct = $&min_span_pct"
  echo "min_side_pct = $&min_side_pct"
  echo "kvco_dev_pct = $&kvco_dev_pct"
  echo "f_search_max_ghz = $&f_search_max_ghz"
end
echo "t_start_ns = $&t_start_ns"
echo "swing_start_pct = $&swing_start_pct"
echo "k4g = $&k4gv"
echo "b4g = $&b4gv"
echo "vc_4g = $&vc_4g"
echo "f4g_ghz = $&f4g_ghz"
echo "kvco_4g_ghz_per_v = $&kvco_4g_ghz_per_v"
echo "kvco_4g_min = $&kvco_4g_min"
echo "kvco_4g_max = $&kvco_4g_max"
echo "rz_kohm = $&rz_kohm"
echo "p_vco_mw = $&p_vco_mw"
echo "p_buf_mw = $&p_buf_mw"
echo "p_div_mw = $&p_div_mw"
echo "swing_pct = $&swing_pct"
echo "duty_pct = $&duty_pct"
echo "pn_skew_ps = $&pn_skew_ps"
echo "clk_f_ghz = $&clk_f_ghz"
echo "clk_swing_pct = $&clk_swing_pct"
.endc
