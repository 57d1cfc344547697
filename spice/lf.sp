* lf: loop filter. Rz VC..VZ, Cz VZ..VSS, Cp VC..VSS (x rscale, cscale), with two preset switches:
* PREC high ties VC to VMID, PREZ high ties VZ to VMID, each on its own (second review C3: the gain
* trim holds VZ at VMID with VC free; start-up and band search raise both).
* Rz, Cz, Cp are parameters at the plan's values for KVCO = 2.6 GHz/V (architecture, loop budget);
* the lead rescales them once for the measured KVCO, keeping Rz*KVCO ~ 11 kohm*GHz/V, Rz*Cz ~ 57 ns
* and Cz/Cp ~ 38 (review F2), for KVCO = 4.6 GHz/V: `xlf VC VZ PREC PREZ VMID VSS lf rz=2.4k cz=23.8p cp=0.63p`.
* Switches: PREC, PREZ drive the NMOS gates directly from the logic, so with the source at VMID
* there is VDD/2 of drive. Each switch is two lvt devices in series; the stack's floating middle node
* takes the off devices' Vgs below zero, so the channel leaks next to nothing and what reaches VC and
* VZ is gate and junction leakage: 68 pA at most at 125 C (benches/lf.sp, ff at 125 C; rvt stacks
* gave 44 pA), against the 5 nA of review R3 for pumps and filter together. lvt rather than rvt for
* the on resistance at VDD/2 of drive: 30 against 78 kohm a fin at ss (doc/sizing/tables.md,
* ronh_nlvt_l20_kohm, ronh_nrvt_l20_kohm), which took the settling from VDD to within 1 mV of VMID
* at ss from 3.69 to 2.73 us (benches/lf_settle.sp); what is left is mostly VMID's own 17.5 kohm.
.subckt lf VC VZ PREC PREZ VMID VSS rz=4.3k cz=13.2p cp=0.345p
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
