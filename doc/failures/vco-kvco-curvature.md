# vco: KVCO bent by the tuning device's threshold (review F2)

What failed: the first cut's gain ran from 0.8 to 6.5 GHz/V along one band (review F2). A single NMOS
driven by VC (benches/sizing/vco_lin.sp, one slvt device) gives a slope of about 1:3 across
0.2..0.5 V: at VC = 0.2 V it sits at its threshold.
Attempts: (1) a current-fed ring with the linearizer NMOS and PMOS slvt in equal fins and a resistor for
the fixed current: the slope peaked mid-range and fell at both ends by 20..30 % (velocity saturation;
the PMOS leaving saturation at low VC), and the span spread 2.2:1 between ss and ff because the
resistor does not track the devices. (2) Nfix, a device, for the fixed current (tracks the devices:
span spread 1.6:1) and 80 nm channels: still concave at ff -40 C. (3) rvt devices beside the slvt ones
in both halves, which turn on near the ends of the range and hold the slope there.
Fix: attempt 3 (spice/vco.sp, Nmn/Nmn3/Nmp/Nmp3/Nfix). Bench osc (commit f03d533, 2026-12-20, every
corner at -40/25/125 C): KVCO spread over the usable VC within +-7.2 % for the measured bands in use
(f(vdd/2) within 2.27..5.5 GHz). Whole tuning sweep (bench osc_tuning, same commit, every band and
coarse code at five VC points, nominal temperatures): worst band in use +-6.4 % at tt, +-11.0 % at ss,
+-12.5 % at ff (-40 C, coarse 1 band 17, where the span is widest: the ring's f grows as I/VT and VT
rises with I). Met (limit +-15 %); closed.
