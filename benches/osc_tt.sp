* osc_tt: the oscillator with its loads, every band at five VC values, typical corner
*
* The vco drives the output buffer (20 fF clock spine on CLKOUT) and, on OUTP and OUTN, a
* divider-input-like load. Until spice/div.sp exists, that load is a stand-in: one inverter of the
* kit's INVx1_ASAP7_75t_R size (3 + 3 fins, L = 20 nm; lvt, see doc/failures/vco-rvt-load-timestep.md)
* on each output, each driving a second
* one; it is written here as a bench-local subcircuit (osc_tt_divload) so that the deck also runs
* by hand through tools/spicerun, which does not bring in the kit's cell netlists.
* Every (VC, band) point is a 3 ns transient from the operating point (the ring starts by itself),
* at a 1 ps maximum step (2 ps stopped some runs with 'timestep too small': doc/failures/vco-*.md);
* the frequency is taken from OUTP's rising edges after 1.5 ns; a point that fails prints f_ghz < 0.
* Prints, as name = number:
*   f_low_ghz       band 0 at VC = 0.15 V        f_high_ghz     band 31 at VC = 0.55 V
*   overlap_pct     least overlap of adjacent bands, f(b, 0.55) - f(b+1, 0.15), in % of f(b+1, 0.15)
*   min_span_pct    least band span, f(b, 0.55) - f(b, 0.15), in % of f(b, VMID)
*   min_side_pct    least of (f(VMID) - f(0.15)) and (f(0.55) - f(VMID)), in % of f(VMID) (R2: >= 10)
*   band_4g, f4g_vmid_ghz   the band whose f(VMID) is nearest 4 GHz, and that f(VMID)
*   vc_4g           VC at which band_4g gives 4.000 GHz (linear between the table's points)
*   kvco_ghz_per_v  that band's slope between the two table points around vc_4g
*   f_at_vc4g_ghz, p_vco_mw, p_buf_mw, swing_outp_pct   a run at (band_4g, vc_4g): frequency,
*                   supply power of vco and buf, and OUTP's peak-to-peak swing in % of VDD
*   t_start_ns      latest time over all runs of OUTP's third rising edge from the operating point
* Table lines "tune vc= band= f_ghz=" (all 32 bands at 0.15 0.25 0.35 0.45 0.55 V) feed
* tools/plot_tuning.py.

.include ../spice/vco.sp
.include ../spice/buf.sp

.param vdd=0.7 rscale=1 cscale=1 cwire=0.15e-15

.subckt osc_tt_divload A VDD VSS
Nn1 y A VSS VSS nmos_lvt l=20n nfin=3
Np1 y A VDD VDD pmos_lvt l=20n nfin=3
Nn2 z y VSS VSS nmos_lvt l=20n nfin=3
Np2 z y VDD VDD pmos_lvt l=20n nfin=3
.ends osc_tt_divload

* separate supplies for the power figures
Vddv vddv 0 {vdd}
Vddb vddb 0 {vdd}
Vddl vddl 0 {vdd}
Vvc vc 0 0.35
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0
Xvco vc b0 b1 b2 b3 b4 outp outn vddv 0 vco
Xbuf outp outn clkout vddb 0 buf
Cspine clkout 0 20f
Xlp outp vddl 0 osc_tt_divload
Xln outn vddl 0 osc_tt_divload

.control
let vd = @vddv[dc]
let vh = vd/2
let vcs = vector(5)*0.1 + 0.15
let ftab = vector(160)
let tst_max = 0
let nv = 0
while nv < 5
  let vcv = vcs[nv]
  alter vvc dc = $&vcv
  let band = 0
  while band < 32
    let r = band
    let bit = 0
    while bit < 5
      let bv = (r - 2*floor(r/2))*vd
      alter vb$&bit dc = $&bv
      let r = floor(r/2)
      let bit = bit + 1
    end
    tran 1p 3n
    let tst = 0
    let tp = -1
    meas tran tst WHEN v(outp)=$&vh RISE=3
    meas tran tp TRIG v(outp) VAL=$&vh RISE=1 TD=1.5n TARG v(outp) VAL=$&vh RISE=3 TD=1.5n
    let idx = nv*32 + band
    let ftab[idx] = 2/tp/1e9
    if tst > tst_max
      let tst_max = tst
    end
    let fg = ftab[idx]
    echo "tune vc= $&vcv band= $&band f_ghz= $&fg"
    let band = band + 1
  end
  let nv = nv + 1
end
* figures from the table
let f_low_ghz = ftab[0]
let f_high_ghz = ftab[4*32 + 31]
let overlap_pct = 1000
let min_span_pct = 1000
let min_side_pct = 1000
let band_4g = 0
let dmin = 1000
let b = 0
while b < 32
  let flo = ftab[b]
  let fmid = ftab[64 + b]
  let fhi = ftab[128 + b]
  let span = 100*(fhi - flo)/fmid
  if span < min_span_pct
    let min_span_pct = span
  end
  let side = 100*(fmid - flo)/fmid
  if 100*(fhi - fmid)/fmid < side
    let side = 100*(fhi - fmid)/fmid
  end
  if side < min_side_pct
    let min_side_pct = side
  end
  if b < 31
    let flo_next = ftab[b + 1]
    let ov = 100*(fhi - flo_next)/flo_next
    if ov < overlap_pct
      let overlap_pct = ov
    end
  end
  if abs(fmid - 4) < dmin
    let dmin = abs(fmid - 4)
    let band_4g = b
  end
  let b = b + 1
end
let f4g_vmid_ghz = ftab[64 + band_4g]
* VC for 4.000 GHz in band_4g: the table segment that brackets 4 GHz
let vc_4g = 0
let kvco_ghz_per_v = 0
let k = 0
while k < 4
  let fa = ftab[k*32 + band_4g]
  let fb = ftab[(k + 1)*32 + band_4g]
  if fa <= 4
    if fb >= 4
      let vc_4g = vcs[k] + 0.1*(4 - fa)/(fb - fa)
      let kvco_ghz_per_v = (fb - fa)/0.1
    end
  end
  let k = k + 1
end
echo "f_low_ghz = $&f_low_ghz"
echo "f_high_ghz = $&f_high_ghz"
echo "overlap_pct = $&overlap_pct"
echo "min_span_pct = $&min_span_pct"
echo "min_side_pct = $&min_side_pct"
echo "band_4g = $&band_4g"
echo "f4g_vmid_ghz = $&f4g_vmid_ghz"
echo "vc_4g = $&vc_4g"
echo "kvco_ghz_per_v = $&kvco_ghz_per_v"
let tst_ns = tst_max*1e9
echo "t_start_ns = $&tst_ns"
* the run at 4 GHz: power and swing
alter vvc dc = $&vc_4g
let r = band_4g
let bit = 0
while bit < 5
  let bv = (r - 2*floor(r/2))*vd
  alter vb$&bit dc = $&bv
  let r = floor(r/2)
  let bit = bit + 1
end
tran 1p 4n
let tp = -1
meas tran tp TRIG v(outp) VAL=$&vh RISE=1 TD=2n TARG v(outp) VAL=$&vh RISE=7 TD=2n
let f_at_vc4g_ghz = 6/tp/1e9
let t1 = 2e-9
let t2 = 2e-9 + tp
meas tran iv AVG i(vddv) FROM=$&t1 TO=$&t2
meas tran ib AVG i(vddb) FROM=$&t1 TO=$&t2
meas tran omax MAX v(outp) FROM=$&t1 TO=$&t2
meas tran omin MIN v(outp) FROM=$&t1 TO=$&t2
let p_vco_mw = -iv*vd*1e3
let p_buf_mw = -ib*vd*1e3
let swing_outp_pct = 100*(omax - omin)/vd
echo "f_at_vc4g_ghz = $&f_at_vc4g_ghz"
echo "p_vco_mw = $&p_vco_mw"
echo "p_buf_mw = $&p_buf_mw"
echo "swing_outp_pct = $&swing_outp_pct"
.endc
.end
