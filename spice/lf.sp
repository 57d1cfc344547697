* lf: loop filter. Rz = 4.3 kohm VC..VZ, Cz = 13.2 pF VZ..VSS, Cp = 0.345 pF VC..VSS (x rscale, cscale).
* PRE high ties VC and VZ to VMID through NMOS switches (PRE drives the gates directly: VMID = 0.35 V
* leaves 0.35 V of drive). Each switch is two rvt devices in series: rvt for ~10x less leakage than lvt,
* and the stack (mid node floating when off) cuts the leakage into VC and VZ again (5 nA budget, R3).
.subckt lf VC VZ PRE VMID VSS
RZ  VC VZ  {4.3k*rscale}
CZ  VZ VSS {13.2p*cscale}
CP  VC VSS {0.345p*cscale}
NSC1 VC  PRE sc  VSS nmos_rvt l=20n nfin=4   $ VC precharge: VC has only Cp, small switch
NSC2 sc  PRE VMID VSS nmos_rvt l=20n nfin=4
NSZ1 VZ  PRE sz  VSS nmos_rvt l=20n nfin=8   $ VZ precharge: Cz 13.2 pF, ~100 ns with the divider's 17.5 kohm
NSZ2 sz  PRE VMID VSS nmos_rvt l=20n nfin=8
Cw_sc sc VSS {cwire}
Cw_sz sz VSS {cwire}
Cw_VC VC VSS {cwire}
Cw_VZ VZ VSS {cwire}
.ends lf
