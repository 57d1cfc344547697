* Behavioural filter: the ideal Rz, Cz, Cp of the plan with conductance switches to VMID (stand-in);
* PREC ties VC, PREZ ties VZ, each on its own (ports and parameters as spice/lf.sp).
.subckt lf VC VZ PREC PREZ VMID VSS rz=4.3k cz=13.2p cp=0.345p
Rz VC VZ {rz*rscale}
Cz VZ VSS {cz*cscale}
Cp VC VSS {cp*cscale}
Bpc VC VMID I = 'V(VC,VMID)*1e-3*V(PREC)/vdd'
Bpz VZ VMID I = 'V(VZ,VMID)*1e-3*V(PREZ)/vdd'
.ends lf
