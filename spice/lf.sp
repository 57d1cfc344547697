* lf: loop filter. Rz VC..VZ, Cz VZ..VSS, Cp VC..VSS (x rscale, cscale), with two preset switches:
* PREC high ties VC to VMID, PREZ high ties VZ to VMID, each on its own (second review C3: the gain
* trim holds VZ at VMID with VC free; start-up and band search raise both).
* Rz, Cz, Cp (parameters) are the plan's loop (architecture, loop budget: Rz 4.3 kohm, Cz 13.2 pF,
* Cp 0.345 pF for KVCO = 2.6 GHz/V) rescaled to the oscillator's measured gain (review F2), keeping
* Rz*KVCO ~ 11 kohm*GHz/V, Rz*Cz ~ 57 ns and Cz/Cp ~ 38, with Cp the whole capacitance on VC. The
* oscillator is the ring tuned through a resistor (spice/vco.sp, review G1). KVCO at 4 GHz is
* 7.48 GHz/V at tt (bench model, tt, 25 C, schematic, commit 9e232be, 2026-12-21: pllsim's searched
* lock at N = 16, coarse 3, band 15, VC 0.348 V, on the model bench's own osc deck; the ring before
* it gave 5.93 there), so Rz = 11/7.48 = 1.47 kohm, Cz = 57 ns / 1.47 kohm = 38.8 pF and Cp + the
* ring's load on VC = 38.8 pF / 38 = 1.021 pF. The ring's tuning gates load VC with 11.2 fF at coarse
* 3 (6.8, 8.1, 10.0, 11.2 fF at codes 0..3: the same run's osc deck, the charge of a VC step across
* VMID in band 16), so the drawn Cp is 1.021 - 0.011 = 1.01 pF. (The candidate ring of 73deeb6, at
* commit fe29610, gave 7.89 GHz/V and 36 fF: 1.39 kohm, 40.9 pF, 1.04 pF.) KVCO moves over the
* corners and along a band: the gain trim takes the first up with the Ip code, the logic's gain hold
* the second (rtl/trim.sv, gainhold; doc/failures/loop-vcr-span-edge-gain.md). With the trim's target
* set between the rows' limits (model/bench.cpp, kGainHz 15.7 MHz) the Ip code at tt sits at the DAC's
* centre with this Rz (code 16 at 1.75 kohm with an 18.7 MHz target, bench model, tt, 2026-12-21:
* 1.75 x 15.7 / 18.7 = 1.47 kohm).
* Switches: PREC, PREZ drive the NMOS gates directly from the logic, so with the source at VMID
* there is VDD/2 of drive. Each switch is two lvt devices in series; the stack's floating middle node
* takes the off devices' Vgs below zero, so the channel leaks next to nothing and what reaches VC and
* VZ is gate and junction leakage: 68 pA at most at 125 C (benches/lf.sp, ff at 125 C; rvt stacks
* gave 44 pA), against the 5 nA of review R3 for pumps and filter together. lvt rather than rvt for
* the on resistance at VDD/2 of drive: 30 against 78 kohm a fin at ss (doc/sizing/tables.md,
* ronh_nlvt_l20_kohm, ronh_nrvt_l20_kohm), which took the settling from VDD to within 1 mV of VMID
* at ss from 3.69 to 2.73 us (benches/lf_settle.sp, with Cz at 30 pF before this rescale); what is left
* is mostly VMID's own 17.5 kohm.
.subckt lf VC VZ PREC PREZ VMID VSS rz=1.47k cz=38.8p cp=1.01p
* (rz, cz, cp: the rescale above; the model bench reads them back with the ring's load at the corner)
RZ  VC VZ  {rz*rscale}
CZ  VZ VSS {cz*cscale}
CP  VC VSS {cp*cscale}
NSC1 VC  PREC sc   VSS nmos_lvt l=20n nfin=4  $ VC preset: VC has only Cp; 2 x 21.6/4 = 10.8 kohm on (ronh_nlvt_l20_kohm, tt)
NSC2 sc  PREC VMID VSS nmos_lvt l=20n nfin=4  $ second of the stack: off, its Vgs < 0 once sc floats up
NSZ1 VZ  PREZ sz   VSS nmos_lvt l=20n nfin=8  $ VZ preset: Cz; 2 x 21.6/8 = 5.4 kohm on (tt), 7.5 at ss, small beside VMID's 17.5
NSZ2 sz  PREZ VMID VSS nmos_lvt l=20n nfin=8  $ second of the stack
Cw_sc sc VSS {cwire}
Cw_sz sz VSS {cwire}
Cw_VC VC VSS {cwire}
Cw_VZ VZ VSS {cwire}
.ends lf
