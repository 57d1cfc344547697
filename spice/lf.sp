* lf: loop filter. Rz VC..VZ, Cz VZ..VSS, Cp VC..VSS (x rscale, cscale), with two preset switches:
* PREC high ties VC to VMID, PREZ high ties VZ to VMID, each on its own (second review C3: the gain
* trim holds VZ at VMID with VC free; start-up and band search raise both).
* Rz, Cz, Cp are parameters at the plan's values for KVCO = 2.6 GHz/V (architecture, loop budget);
* the lead rescales them once for the measured KVCO, keeping Rz*KVCO ~ 11 kohm*GHz/V, Rz*Cz ~ 57 ns
* and Cz/Cp ~ 38 (review F2), for example `xlf VC VZ PREC PREZ VMID VSS lf rz=2.4k cz=23.4p cp=0.62p`.
* Switches: PREC, PREZ drive the NMOS gates directly from the logic, so with the source at VMID
* there is VDD/2 of drive. Each switch is two rvt devices in series. rvt for leakage: at ss (125 C) an
* off rvt fin leaks 325 pA at VDD against 2249 for lvt (doc/sizing/tables.md, ioff_nrvt_l20_pa and
* ioff_nlvt_l20_pa); the stack's floating mid node takes the devices' Vgs below zero, so what leaks
* into VC and VZ at 125 C is measured by benches/lf.sp (the 5 nA budget of review R3 holds pumps and
* filter together).
.subckt lf VC VZ PREC PREZ VMID VSS rz=4.3k cz=13.2p cp=0.345p
RZ  VC VZ  {rz*rscale}
CZ  VZ VSS {cz*cscale}
CP  VC VSS {cp*cscale}
NSC1 VC  PREC sc   VSS nmos_rvt l=20n nfin=4  $ VC preset: VC has only Cp; 2 x 66/4 kohm on (ronh_nrvt_l20_kohm, tt)
NSC2 sc  PREC VMID VSS nmos_rvt l=20n nfin=4  $ second of the stack: off, its Vgs < 0 once sc floats up
NSZ1 VZ  PREZ sz   VSS nmos_rvt l=20n nfin=8  $ VZ preset: Cz; 2 x 66/8 = 16.5 kohm on at tt, beside VMID's 17.5 kohm
NSZ2 sz  PREZ VMID VSS nmos_rvt l=20n nfin=8  $ second of the stack
Cw_sc sc VSS {cwire}
Cw_sz sz VSS {cwire}
Cw_VC VC VSS {cwire}
Cw_VZ VZ VSS {cwire}
.ends lf
