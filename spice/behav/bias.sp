* Behavioural bias: only VMID and VMID +- 50 mV are driven (stand-in).
.subckt bias IREF EN P0 P1 P2 P3 P4 TS0 TS1 TS2 TS3 TS4 TS5 TS6 TS7 TZ0 TZ1 TZ2 TZ3 TZ4 TZ5 TZ6 TZ7
+ VBP VBN VBPC VBNC VBPL VBNL VBP2 VBN2 VBP3 VBN3 VMID VMIDP VMIDN VDD VSS
Bm VMID VSS V = 'vdd/2'
Bmp VMIDP VSS V = 'vdd/2 + 0.05'
Bmn VMIDN VSS V = 'vdd/2 - 0.05'
Rin IREF VSS 30k
.ends bias
