# vco: the ring's reduced swing did not drive a rail-to-rail output inverter

What failed: with the ring fed from VT (0.24..0.45 V over corners), output inverters on the full supply
gave no clean edges at low current (frequency not measurable at some ss points in
benches/sizing/vco_ring.sp): an input that rises only to VT leaves the inverter's PMOS half on.
Fix: each output is AC-coupled (10 fF) into an inverter biased at its own threshold by a 40 kohm
feedback resistor (high-pass at 0.4 GHz, far below the lowest band). OUTP swings 92..95 % of VDD with a
duty cycle near 50 % (benches/osc.sp prints swing_pct and duty_pct).
