* lf: loop filter. Rz VC..VZ, Cz VZ..VSS, Cp VC..VSS (x rscale, cscale), with two preset switches:
* PREC high ties VC to VMID, PREZ high ties VZ to VMID, each on its own (second review C3: the gain
* trim holds VZ at VMID with VC free; start-up and band search raise both).
* Rz, Cz, Cp (parameters) are the plan's loop (architecture, loop budget: Rz 4.3 kohm, Cz 13.2 pF,
* Cp 0.345 pF for KVCO = 2.6 GHz/V) rescaled to the oscillator's measured gain (review F2), keeping
* Rz*KVCO ~ 11 kohm*GHz/V, Rz*Cz ~ 57 ns and Cz/Cp ~ 38, with Cp the whole capacitance on VC. The
* oscillator is the ring tuned through a resistor (spice/vco.sp, review G1). KVCO at 4 GHz is
* 7.89 GHz/V at tt (bench model, tt, 25 C, schematic, commit 3bf2948's blocks with this ring,
* 2026-12-21: pllsim's searched lock at N = 16, coarse 1, band 17, VC 0.340 V, the slope of the
* model bench's own osc deck; the ring before it gave 5.93 there), so Rz = 11/7.89 = 1.39 kohm,
* Cz = 57 ns / 1.39 kohm = 40.9 pF and Cp + the ring's load on VC = 40.9 pF / 38 = 1.076 pF. The
* ring's tuning gates load VC with 35.7 fF at coarse 1 (28, 36, 49, 57 fF at codes 0..3: the model
* bench's osc deck, the charge of a VC step across VMID in band 16, tt, 2026-12-21), so the drawn Cp
* is 1.076 - 0.036 = 1.04 pF. KVCO moves over the corners and along a band (the gain trim takes the
* first up with the Ip code: code 10 at tt after the rescale, doc/failures/loop-vcr-*.md for the
* rest).
* Switches: PREC, PREZ drive the NMOS gates directly from the logic, so with the source at VMID
* there is VDD/2 of drive. Each switch is two lvt devices in series; the stack's floating middle node
* takes the off devices' Vgs below zero, so the channel leaks next to nothing and what reaches VC and
* VZ is gate and junction leakage: 68 pA at most at 125 C (benches/lf.sp, ff at 125 C; rvt stacks
* gave 44 pA), against the 5 nA of review R3 for pumps and filter together. lvt rather than rvt for
* the on resistance at VDD/2 of drive: 30 against 78 kohm a fin at ss (doc/sizing/tables.md,
* ronh_nlvt_l20_kohm, ronh_nrvt_l20_kohm), which took the settling from VDD to within 1 mV of VMID
* at ss from 3.69 to 2.73 us (benches/lf_settle.sp, with Cz at 30 pF before the rescale); what is left
* is mostly VMID's own 17.5 kohm.
.subckt lf VC VZ PREC PREZ VMID VSS rz=1.39k cz=40.9p cp=1.04p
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
