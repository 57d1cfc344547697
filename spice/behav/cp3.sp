* Behavioural pump 3: 0.9 Ip out of VZ on UP3, into VZ on DN3 (stand-in, not the IP).
.subckt cp3 UP3 UP3B DN3 DN3B EN3 VBP3 VBN3 VBPC VBNC VZ VDD VSS
.param ip3=18u
Bcp VZ VSS I = 'ip3*(V(UP3) - V(DN3))/vdd'
.ends cp3
