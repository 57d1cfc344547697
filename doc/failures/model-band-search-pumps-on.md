# The band search counts with pump 1 pulling VC away from VMID

What failed: the bench `model` at tt (pllsim on the blocks as they are, 2026-12-20) chose band 29 for
4.0 GHz where the oscillator table puts band 25 nearest at VMID (4.03 GHz; osc_tt: 4.049 GHz). In the
model's waveform VC sat at 0.42 to 0.49 V, not 0.35 V, through PRE and BAND.

Cause: in PRE and BAND the sequencer (rtl/seq.sv) holds EN high and FUP = FDN = 0, so the detector
keeps firing pump 1 on the frequency error between REF and DIV (the loop is open, so UP or DN is wide
every cycle). The filter's preset switches hold VC only through 21 kohm (VC) and 10.7 kohm (VZ)
(spice/lf.sp, measured by the model's lf deck at tt): 20 uA against about 9 kohm moves VC by up to
0.18 V, so the count is not "at VMID" and the binary search drifts to the wrong band.

Fix (not mine to make; for the logic and the filter): hold pump 1's two legs against each other
during PRE and BAND (FUP = FDN = 1, as the trim's HOLD already does), or preset switches far below
Rz. Open. The model shows the effect; it does not change the design.
