* Behavioural filter: the ideal Rz, Cz, Cp of the plan with conductance switches to VMID (stand-in).
.subckt lf VC VZ PRE VMID VSS
Rz VC VZ {4.3k*rscale}
Cz VZ VSS {13.2p*cscale}
Cp VC VSS {0.345p*cscale}
Bpc VC VMID I = 'V(VC,VMID)*1e-3*V(PRE)/vdd'
Bpz VZ VMID I = 'V(VZ,VMID)*1e-3*V(PRE)/vdd'
.ends lf
