* Behavioural pump 1: Ip = 20 uA small leg, 3.5 Ip large leg while ACQ (stand-in, not the IP).
.subckt cp1 UP UPB DN DNB ACQ VBP VBN VBPC VBNC VBPL VBNL VC VDD VSS
.param ip1=20u
Bcp VSS VC I = 'ip1*(1 + 3.5*V(ACQ)/vdd)*(V(UP) - V(DN))/vdd'
.ends cp1
