* osc: the oscillator with its real loads: tuning range, band overlap, spans, KVCO, power, start-up
*
* The vco (spice/vco.sp) drives the output buffer (spice/buf.sp, the 20 fF x cscale clock spine on
* CLKOUT) and the divider (spice/div.sp as it is, modulus 16, DIVOUT loaded with 2 fF) on OUTP and
* OUTN. Each block has its own supply source at its VDD pin (for the power figures); VC comes from a
* source through 100 ohm with the filter's Cp (0.345 pF x cscale) at the pin; code bits come through
* 200 ohm with 20 ps edges. Every run starts from a supply ramp (0 to vdd in 100 ps).
*
* Two transients in one ngspice process, each a sequence of dwells (code and VC held; VC steps of
* 20 ps); the frequency of a dwell is taken from OUTN's crossings of vdd/2 (one or two whole periods,
* between same-direction crossings, after 0.4 ns of settling; a dwell without enough crossings prints
* f = -1). OUTN, not OUTP: OUTP drives the divider's first cell, whose input load changes with its
* state, so OUTP's period alternates by about +-0.5 ps at ss (0.3 %), while OUTN's (a fixed dummy
* load) holds within 0.05 ps. Dwell lengths are sized for the slow corner (ss), the same everywhere.
*  A: ramp at coarse 0, band 0, VC = 0.2 V (start-up 1, and range_low), then for each coarse code
*     k = 0..3: bands 0 and 31 at VC = 0.2, vdd/2, vdd - 0.2 V, band 16 at 0.2 V and vdd/2, bands 15
*     and 30 at vdd - 0.2 V. These decide the rows: the range ends (k0 b0 at 0.2 V, k3 b31 at
*     vdd - 0.2 V), the least overlap of adjacent bands (each band's f steps by cu/C, largest at the
*     top, 30 -> 31; the carry 15 -> 16 flips every bit), and the narrowest spans (band 31).
*  B: ramp at coarse 0, band 0, VC = vdd - 0.2 V (start-up 2); then the coarse code whose band 16
*     lies nearest 4 GHz at vdd/2 (k4g), and in it the band nearest 4 GHz (b4g, from 1/f linear in
*     the band code between bands 0, 16 and 31), at five VC points; then VC where b4g gives 4 GHz
*     (power, swing, OUTP/OUTN phase); then bands b4g - 3 and b4g + 3 at three VC points.
* With full = 1 (make tuning; not CI), A is replaced by every band of every coarse code at five VC
* points (lines "tune k= b= vc= f_ghz="), for tools/plot_tuning.py.
*
* Usable VC: 0.2 V .. vdd - 0.2 V (where the pumps hold their currents). Prints, as name = number:
*  f_low_ghz      coarse 0, band 0, VC = 0.2 V            (row range_low: <= 2.5; plan <= 2.27)
*  f_high_ghz     coarse 3, band 31, VC = vdd - 0.2 V     (row range_high: >= 5.0; plan >= 5.5)
*  overlap_pct    least of f(b, vdd-0.2)/f(b+1, 0.2) - 1 over the measured transitions 15->16 and
*                 30->31 of every coarse code, in %          (row band_overlap: >= 3)
*  coarse_overlap_pct  least of f(k, 31, vdd-0.2)/f(k+1, 0, 0.2) - 1, in %
*  min_span_pct, min_side_pct, kvco_dev_pct   over the measured bands in use (f(vdd/2) within
*                 2.27 .. 5.5 GHz): least span (f(top) - f(bottom))/f(mid), least side (mid to an end,
*                 % of f(mid)), greatest KVCO spread (max - min)/(max + min) in % (+- figure)
*  t_start_ns     the later of the two start-ups: OUTP's fourth rising crossing of vdd/2 after the
*                 ramp began (OUTP then swings rail to rail: swing_pct)
*  k4g, b4g, vc_4g, f4g_ghz, kvco_4g_ghz_per_v   the point at 4 GHz and its gain (slope of the table
*                 segment around 4 GHz); kvco_4g_min/max over b4g's usable VC; rz_kohm (11 kohm*GHz/V
*                 over that gain, the filter's rescale)
*  p_vco_mw, p_buf_mw, p_div_mw   supply power at the 4 GHz point
*  swing_pct, duty_pct, pn_skew_ps   OUTP swing (% of vdd), duty cycle, OUTN's falling crossing
*                 after OUTP's rising one (antiphase: near 0)
*  f_search_max_ghz   highest f(k, 16, vdd/2): the divider must count there during the band search
*  clk_f_ghz, clk_swing_pct   the buffer's CLKOUT swing (% of vdd) at the fastest dwell of A up to 6 GHz
* Lines "band k= b= ..." give each measured band's f at its VC points, span, sides and KVCO.

.param vdd=0.7 rscale=1 cscale=1 cwire=0.15e-15
.param full=0
.include osc.inc
.end
