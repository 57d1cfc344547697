* Behavioural pump 2: 1.35 Ip into VZ while ACQ (stand-in, not the IP).
.subckt cp2 UP UPB DN DNB ACQ VBP2 VBN2 VZ VDD VSS
.param ip2=27u
Bcp VSS VZ I = 'ip2*(V(ACQ)/vdd)*(V(UP) - V(DN))/vdd'
.ends cp2
