* osc_tuning: the oscillator's whole tuning sweep (make tuning; not part of CI)
* benches/osc.inc with full = 1: every band of every coarse code at five VC points (lines "tune k= b=
* vc= f_ghz=" for tools/plot_tuning.py), then schedule B (the 4 GHz point) as in benches/osc.sp.
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15e-15
.param full=1
.include osc.inc
.end
