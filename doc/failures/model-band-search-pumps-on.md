# The band search counts with pump 1 pulling VC away from VMID

What failed: the bench `model` at tt (pllsim on the blocks as they are, 2026-12-20) chose band 29 for
4.0 GHz where the oscillator table puts band 25 nearest at VMID (4.03 GHz; osc_tt: 4.049 GHz). In the
model's waveform VC sat at 0.42 to 0.49 V, not 0.35 V, through PRE and BAND.

Cause: in PRE and BAND the sequencer (rtl/seq.sv) holds EN high and FUP = FDN = 0, so the detector
keeps firing pump 1 on the frequency error between REF and DIV (the loop is open, so UP or DN is wide
every cycle). The filter's preset switches hold VC only through 21 kohm (VC) and 10.7 kohm (VZ)
(spice/lf.sp, measured by the model's lf deck at tt): 20 uA against about 9 kohm moves VC by up to
0.18 V, so the count is not "at VMID" and the binary search drifts to the wrong band.

Fix (rtl/seq.sv, rtl/trim.sv, second pass): wherever the presets hold VC and VZ with nothing to
measure (BIAS, PRE, BAND, LOAD, FAIL, and the trims' BASE count and preset phases) the logic holds
FUP = FDN = 1: spice/pfd.sp ORs each force into its side's output pair, so both of pump 1's legs
(and, with EN3 or ACQ, pump 3's and pump 2's) are on against each other and only their mismatch
reaches the switches; the window detector sees no net pulse. Tests: the Icarus plant
(tests/rtl/plant.sv) now drives the held nodes through the holding impedance with the detector's
own pulses, and tb_alpcap_logic counts every REF cycle with the presets on and the bias on but no
hold (0 in the last run); pllsim's logic bench case "holding impedance" (21 / 10.7 kohm switches,
17.5 kohm VMID) chooses the nearest band (16 for 4.0 GHz on the plan's oscillator).
